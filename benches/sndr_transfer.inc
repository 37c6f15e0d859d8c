* The supplies ramp up in the first 50 ns and the clock starts at 60 ns, as in
* the settle deck. The script sets tclk, clocks and the input, decision and
* grid sources.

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
Vclk clk_src 0 pulse(0 {vdd} 60n 100p 100p {tclk/2 - 100p} {tclk} {clocks})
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

* INPUT FROM THE SCRIPT
Rinp inp_src inp 200
Rinn inn_src inn 200
Rgrid grid 0 1k

* DECISIONS
* The comparator closes the loop, so both integrators stay in range under any
* sample's offsets. From the script's select time on, q and qb follow its
* forced levels instead, for the settling test.
Xcmp x2p x2n p1 qc qbc vdd 0 comparator
Bq q_src 0 V = v(qc)*(1 - v(select)) + v(forced)*v(select)
Bqb qb_src 0 V = v(qbc)*(1 - v(select)) + ({vdd} - v(forced))*v(select)
Rq q_src q 50
Rqb qb_src qb 50
Rselect select 0 1k
Rforced forced 0 1k

* BLOCKS
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
Xbias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd 0 bias
Xinteg1 inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail1 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd 0 integ1
Xinteg2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail2 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb vdd 0 integ2

* LOADS
* Macro wiring on x1, x2, q and qb, and sd_ctrl's input on q.
Cwx1p x1p 0 10f
Cwx1n x1n 0 10f
Cwx2p x2p 0 10f
Cwx2n x2n 0 10f
Cq q 0 15f
Cqb qb 0 10f
