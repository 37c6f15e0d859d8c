galley-sigma held in power-down, supply current

.include $ROOT/blocks/galley_sigma.spice
.include $ROOT/blocks/integ1.spice
.include $ROOT/blocks/integ2.spice
.include $ROOT/blocks/int1_core.spice
* The logic as its gate-level netlist on the kit's cells (make gates), so
* that its leakage and its clock gate are counted.
.include $ROOT/build/rtl/sd_ctrl_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=31.25n

* SUPPLY AND REFERENCES
Vsupply vdd_src 0 pwl(0 0 1u {vdd})
Rsupply vdd_src vdd 0.5
Vrefp refp_src 0 pwl(0 0 1u 0.8)
Rrefp refp_src vrefp 10
Vrefn refn_src 0 pwl(0 0 1u 0.4)
Rrefn refn_src vrefn 10
Vcm cm_src 0 pwl(0 0 1u 0.6)
Rcm cm_src vcm 10
Iref 0 iref pwl(0 0 1u 10u)
Riref iref 0 10meg
Vinp inp_src 0 pwl(0 0 1u 0.7)
Rinp inp_src inp 200
Vinn inn_src 0 pwl(0 0 1u 0.5)
Rinn inn_src inn 200

* CLOCK RUNS, PD HELD HIGH
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 0 1u {vdd})
Rpd pd_src pd 50
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 50
Vtrim1 trim1_src 0 pwl(0 0 1u {vdd})
Rtrim1 trim1_src trim1 50
Vtrim2 trim2_src 0 pwl(0 0 1u {vdd})
Rtrim2 trim2_src trim2 50
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 50

* TEST MODE OFF, ATEST ON THE TESTER'S 0.6 V
Vtest test_src 0 0
Rtest test_src test 50
Vatest atest_src 0 pwl(0 0 1u 0.6)
Ratest atest_src atest 100

Xdut inp inn vrefp vrefn vcm iref clk pd test trim0 trim1 trim2 trim3 atest dout ready vdd 0 galley_sigma
Xload_dout dout_load dout vdd 0 sg13g2_buf_1
Xload_ready ready_load ready vdd 0 sg13g2_buf_1

* The clock keeps running into the macro, as a receiver's would, so what it
* still switches in clkgen's input gate and the logic's clock gate is counted.
* A 0.5 ns step ceiling read within 0.1% of 0.1 ns at ff_cold and 85 C in a third of the time.
.tran 0.5n 3u
.options method=gear
.control
set num_threads=1
save vdd i(vsupply)
run
meas tran supply_current avg i(vsupply) from=2u to=3u
let pd_current_ua = -supply_current * 1e6
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
