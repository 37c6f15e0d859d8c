galley-sigma first integrator settling, full-scale input against the opposite DAC level

.include $ROOT/blocks/integ1.spice
.include $ROOT/blocks/integ2.spice
.include $ROOT/blocks/int1_core.spice
.include $ROOT/blocks/ota1.spice
.include $ROOT/blocks/trim_replica.spice
.include $ROOT/blocks/ota2.spice
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/clkgen.spice
.include $ROOT/blocks/dac_logic.spice

* The supplies ramp up in the first 50 ns, because the operating point at full
* supply failed at ss_cold. Clock k (0 to 31) starts at 60 ns + k tclk. After the 32nd phase 1 the clock
* is held low, so the tested phase 2 lasts until the end of the run and the
* final value comes from a flat end.
.param tclk=31.25n
.param tlast={60n + 31*tclk}

* SUPPLY, REFERENCES, BIAS CURRENT
Vsupply vdd_src 0 pwl(0 0 50n {vdd})
Rsupply vdd_src vdd 0.5
Vrefp refp_src 0 pwl(0 0 50n 0.8)
Rrefp refp_src vrefp 10
Vrefn refn_src 0 pwl(0 0 50n 0.4)
Rrefn refn_src vrefn 10
Vcm cm_src 0 pwl(0 0 50n 0.6)
Rcm cm_src vcm 10
Iref 0 iref pwl(0 0 50n 10u)
Riref iref 0 10meg

* CLOCK, PD LOW, TRIM CODE 6
Vclk clk_src 0 pulse(0 {vdd} 60n 100p 100p {tclk/2 - 100p} {tclk} 32)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 50
Vtrim1 trim1_src 0 pwl(0 0 50n {vdd})
Rtrim1 trim1_src trim1 50
Vtrim2 trim2_src 0 pwl(0 0 50n {vdd})
Rtrim2 trim2_src trim2 50
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 50

* TEST MODE OFF, ATEST ON THE TESTER'S 0.6 V
Vtest test_src 0 0
Rtest test_src test 50
Vatest atest_src 0 pwl(0 0 50n 0.6)
Ratest atest_src atest 100

* DECISIONS
* q toggles every clock, just after the phase 1 edge as the comparator's
* would, and is low (d = -1) in the tested clock.
Vq q_src 0 pulse(0 {vdd} 60.5n 100p 100p {tclk - 100p} {2*tclk} 16)
Rq q_src q 50
Vqb qb_src 0 pulse({vdd} 0 60.5n 100p 100p {tclk - 100p} {2*tclk} 16)
Rqb qb_src qb 50

* INPUT, ZERO UNTIL THE TESTED CLOCK, THEN FULL SCALE
Vinp inp_src 0 pwl(0 0 50n 0.6 {tlast} 0.6 {tlast + 100p} 0.8)
Rinp inp_src inp 200
Vinn inn_src 0 pwl(0 0 50n 0.6 {tlast} 0.6 {tlast + 100p} 0.4)
Rinn inn_src inn 200

* BLOCKS
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
Xbias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd 0 bias
Xinteg1 inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail1 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd 0 integ1
Xinteg2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail2 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb vdd 0 integ2
Cwx1p x1p 0 10f
Cwx1n x1n 0 10f
Cwx2p x2p 0 10f
Cwx2n x2n 0 10f
* comparator input in place of the comparator
Ccmpp x2p 0 5f
Ccmpn x2n 0 5f

* TIME STEP
* The 31 clocks of wake-up run under a 0.5 ns ceiling. From the last clock on,
* Vgrid's corners put a time point every 50 ps, as a 50 ps ceiling did over the
* whole run (settling within 0.02 ns and the step within 0.1 mV of 20 ps at ss_hot).
Vgrid grid 0 pulse(0 1 {tlast} 50p 50p 50p 200p)
Rgrid grid 0 1k
.tran 50p 1100n 0 0.5n
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n x2p x2n p2d clk
run
wrdata settle.dat x1p x1n x2p x2n p2d clk
.endc
.end
