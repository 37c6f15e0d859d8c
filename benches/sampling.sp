galley-sigma input sampling network, harmonics of the sampled charge

.include $ROOT/blocks/integ1.spice
.include $ROOT/blocks/int1_core.spice

* The supplies ramp up in the first 50 ns, as in the settle deck. The clock
* starts at 60 ns and runs for 16 clocks of wake-up and then 128 sampled ones.
.param tclk=31.25n
.param clocks=144
.param fin={1/(128*tclk)}
.param tstop={60n + clocks*tclk}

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
Vclk clk_src 0 pulse(0 {vdd} 60n 100p 100p {tclk/2 - 100p} {tclk})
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

* INPUT
* -6 dBFS, 0.2 V peak differential, in bin 1 of the 128 samples (250 kHz, the
* band edge). Every in-band tone has its second and third harmonic below
* this one's in a network whose distortion grows with the input's slope, as
* the RC lag of the source and the switch does; the static part is the same
* at any frequency. A tone whose own harmonics fall in band needs three times
* the record.
Vinp_cm inp_cm 0 pwl(0 0 50n 0.6)
Vinp_sine inp_src inp_cm sin(0 0.1 {fin})
Rinp inp_src inp 200
Vinn_cm inn_cm 0 pwl(0 0 50n 0.6)
Vinn_sine inn_src inn_cm sin(0 -0.1 {fin})
Rinn inn_src inn 200

* BLOCKS
* The comparator decides on x1 and closes a first-order loop, so x1 stays
* within about 0.15 V and the DAC gets a bitstream that follows the input as
* in the modulator. x2 is held at VCM, which leaves the resonator branch idle.
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
Xbias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd 0 bias
Xinteg1 inp inn x1p x1n vcm vcm vrefp vrefn vcm vcmi vbp_tail1 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd 0 integ1
Xcmp x1p x1n p1 q qb vdd 0 comparator

* LOADS
* Cs2 and wiring on x1. On the phases, integ2's switch gates at about
* 2.5 fF/um of width and the macro's wiring; ota2's tail gates on vbp_tail2.
Cx1p x1p 0 210f
Cx1n x1n 0 210f
Cp1 p1 0 40f
Cp1b p1b 0 25f
Cp1d p1d 0 90f
Cp1db p1db 0 150f
Cp2 p2 0 40f
Cp2b p2b 0 25f
Cp2d p2d 0 90f
Cp2db p2db 0 110f
Cq q 0 30f
Cqb qb 0 30f
Ctail2 vbp_tail2 0 2p

* Gear with the default reltol put the samples within 5 uV of a run at
* reltol=1e-4 and took half its time. Trapezoidal integration was faster but
* stopped with "timestep too small" at ff_cold.
.tran 0.1n {tstop} 0 1n
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 x1p x1n q inp inn xinteg1.xcore.csp xinteg1.xcore.csn xinteg1.xcore.topp xinteg1.xcore.topn
run
rusage time
let steps = length(time)
echo "tran_points = $&steps"
let sampled = (v(xinteg1.xcore.csp) - v(xinteg1.xcore.topp)) - (v(xinteg1.xcore.csn) - v(xinteg1.xcore.topn))
let x1 = v(x1p) - v(x1n)
let input = v(inp) - v(inn)
wrdata sampling.dat sampled p1 x1 q input
.endc
.end
