galley-sigma whole modulator, PD through the supply ramp, then DC at half scale

.include $ROOT/blocks/galley_sigma.spice
.include $ROOT/blocks/integ1.spice
.include $ROOT/blocks/integ2.spice
.include $ROOT/blocks/int1_core.spice
.include $ROOT/blocks/sd_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=31.25n
.param tpd=1.5u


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

* INPUT, DC AT HALF SCALE
Vinp inp_src 0 pwl(0 0 1u 0.7)
Rinp inp_src inp 200
Vinn inn_src 0 pwl(0 0 1u 0.5)
Rinn inn_src inn 200

* CLOCK, PD AND TRIM CODE 6
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 0 1u {vdd} {tpd} {vdd} {tpd + 100p} 0)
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

* MACRO
Xdut inp inn vrefp vrefn vcm iref clk pd test trim0 trim1 trim2 trim3 atest dout ready vdd 0 galley_sigma

* OUTPUT LOADS
Xload_dout dout_load dout vdd 0 sg13g2_buf_1
Xload_ready ready_load ready vdd 0 sg13g2_buf_1

* TIME STEP
* The 0.5 ns step ceiling gives the bitstream of a 0.1 ns one, clock for clock.
* At 1 ns some bits move by one clock, and without a ceiling the step collapses
* during the supply ramp. Most time points fall in the 2 ns after each clock
* edge, where the default charge tolerance of 10 fC sets them on the clock and
* comparator nodes. At 50 fC the run takes two thirds of the points and gives
* the same bitstream (doc/design_notes.rst, "CI over its CPU budget").
.tran 0.5n 8.75u
.options method=gear chgtol=5e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The first tail is xota.xtail in the schematic and XM_vbp_tail_vdd_xota_tail in
* the drawn core's extraction, where layout/merge_fingers.py names each device
* after its nets. Both names are saved, and the missing one is left empty and
* removed before the write.
save clk pd dout ready vdd xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.p2 i(vsupply)
+ @n.xdut.xinteg1.xcore.xota.xtail.nsg13_lv_pmos[ids] @n.xdut.xinteg1.xcore.xm_vbp_tail_vdd_xota_tail.nsg13_lv_pmos[ids]
+ @n.xdut.xinteg2.xota.xtail.nsg13_lv_pmos[ids]
run
rusage time
remzerovec
wrdata modulator.dat all
let steps = length(time)
echo "tran_points = $&steps"
.endc
.end
