galley-sigma production trim through the macro's pins, code 6

.include $ROOT/blocks/galley_sigma.spice
.include $ROOT/blocks/integ1.spice
.include $ROOT/blocks/integ2.spice
.include $ROOT/blocks/sd_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PD falls at 1.5 us with TEST high, and the code is loaded on the clocks that
* follow. CLK stops low at 2 us for the gm reading (inputs swapped at 2.5 us)
* and runs 16 clocks from 3.4 us for the capacitance reading.
.param tclk=31.25n
.param tpd=1.5u
.param tstop=2u
.param tswap=2.5u
.param tequal=3.1u
.param trestart=3.4u

* SUPPLY AND REFERENCES, RAMPED TOGETHER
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

* INPUTS, 0.30 V +-10 mV, SWAPPED, THEN EQUAL
Vinp inp_src 0 pwl(0 0 1u 0.31 {tswap} 0.31 {tswap + 100p} 0.29 {tequal} 0.29 {tequal + 100p} 0.30)
Rinp inp_src inp 200
Vinn inn_src 0 pwl(0 0 1u 0.29 {tswap} 0.29 {tswap + 100p} 0.31 {tequal} 0.31 {tequal + 100p} 0.30)
Rinn inn_src inn 200

* CLOCK, STOPPED LOW AND RESTARTED
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk} {floor(tstop/tclk)})
Vclk2 clk_run clk_src pulse(0 {vdd} {trestart} 100p 100p {tclk/2 - 100p} {tclk} 16)
Rclk clk_run clk 50

* PD, TEST AND CODE 6
Vpd pd_src 0 pwl(0 0 1u {vdd} {tpd} {vdd} {tpd + 100p} 0)
Rpd pd_src pd 50
Vtest test_src 0 pwl(0 0 {tpd} 0 {tpd + 100p} {vdd})
Rtest test_src test 50
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 50
Vtrim1 trim1_src 0 pwl(0 0 1u {vdd})
Rtrim1 trim1_src trim1 50
Vtrim2 trim2_src 0 pwl(0 0 1u {vdd})
Rtrim2 trim2_src trim2 50
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 50

* TESTER AT ATEST
Vatest atest_src 0 pwl(0 0 1u 0.6)
Ratest atest_src atest 100

* MACRO
Xdut inp inn vrefp vrefn vcm iref clk pd test trim0 trim1 trim2 trim3 atest dout ready vdd 0 galley_sigma

* OUTPUT LOADS
Xload_dout dout_load dout vdd 0 sg13g2_buf_1
Xload_ready ready_load ready vdd 0 sg13g2_buf_1

.tran 0.1n {trestart + 16*tclk}
.options method=gear
.control
set num_threads=1
save i(vatest) clk
run
meas tran normal_avg avg i(vatest) from=2.3u to=2.5u
meas tran swapped_avg avg i(vatest) from=2.9u to=3.1u
meas tran stopped_avg avg i(vatest) from=3.3u to=3.4u
meas tran running_avg avg i(vatest) from=3.5875u to=3.9u
let i_normal = -normal_avg
let i_swapped = -swapped_avg
let i_stopped = -stopped_avg
let i_running = -running_avg
echo "i_normal = $&i_normal"
echo "i_swapped = $&i_swapped"
echo "i_stopped = $&i_stopped"
echo "i_running = $&i_running"
.endc
.end
