* The bias comes first, as in the loop deck, so that a mismatch sample draws
* the same bias devices in both decks.
Xbias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd 0 bias
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
Xreplica inp inn atest test vbp_tail1 pd p1 p1b p2 p2b vdd 0 trim_replica_drawn

* LOADS
* Gates of ota1, ota2 and the integrator switches that share these nodes.
Cota1 vbp_tail1 0 4p
Cota2 vbp_tail2 0 2p
Cp1 p1 0 150f
Cp1b p1b 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 150f
Cp1d p1d 0 300f
Cp1db p1db 0 300f
Cp2d p2d 0 300f
Cp2db p2db 0 300f

* SUPPLY AND BIAS CURRENT
Vsupply vdd_src 0 pwl(0 0 50n {supply})
Rsupply vdd_src vdd 0.5
Iref 0 iref pwl(0 0 50n 10u)
Riref iref 0 10meg

* PD LOW, TEST HIGH, CODE AT THE BIAS
Vpd pd_src 0 0
Rpd pd_src pd 50
Vtest test_src 0 pwl(0 0 50n {supply})
Rtest test_src test 50
Vt0 t0_src 0 pwl(0 0 50n {supply*(code-2*floor(code/2))})
Vt1 t1_src 0 pwl(0 0 50n {supply*(floor(code/2)-2*floor(code/4))})
Vt2 t2_src 0 pwl(0 0 50n {supply*(floor(code/4)-2*floor(code/8))})
Vt3 t3_src 0 pwl(0 0 50n {supply*(floor(code/8)-2*floor(code/16))})
Rt0 t0_src trim0 50
Rt1 t1_src trim1 50
Rt2 t2_src trim2 50
Rt3 t3_src trim3 50

* TESTER AT ATEST
Vatest atest_src 0 pwl(0 0 50n 0.6)
Ratest atest_src atest 100

* INPUTS
* 0.30 V +-10 mV, swapped at tswap, then equal from tequal.
Vinp inp_src 0 pwl(0 0 50n 0.31 {tswap} 0.31 {tswap+100p} 0.29 {tequal} 0.29 {tequal+100p} 0.30)
Vinn inn_src 0 pwl(0 0 50n 0.29 {tswap} 0.29 {tswap+100p} 0.31 {tequal} 0.31 {tequal+100p} 0.30)
Rinp inp_src inp 200
Rinn inn_src inn 200

* CLOCK
* Low except for the given clocks from tclock, so phase 2 is held and the
* capacitance replica stays empty.
Vclk clk_src 0 pulse(0 {supply} {tclock} 100p 100p {15.625n-100p} 31.25n {clocks})
Rclk clk_src clk 50
