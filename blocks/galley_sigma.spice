.subckt galley_sigma inp inn vrefp vrefn vcm iref clk pd test trim0 trim1 trim2 trim3 atest dout ready vdd vss

* CLOCKS AND LOGIC
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen
Xlclk clk pd clkl vdd vss logic_clock
Xlogic clkl pd test q trim0 trim1 trim2 trim3 dout ready tr0 tr1 tr2 tr3 vdd vss sd_ctrl

* BIAS
Xbias iref tr0 tr1 tr2 tr3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd vss bias

* LOOP
Xinteg1 inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail1 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd vss integ1
Xinteg2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vbp_tail2 vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb vdd vss integ2
Xcmp x2p x2n p1 q qb vdd vss comparator

* WIRE ESTIMATES
* Phase lines run across both integrators, about 300 um each.
Cwp1 p1 vss 20f
Cwp1b p1b vss 20f
Cwp1d p1d vss 30f
Cwp1db p1db vss 30f
Cwp2 p2 vss 20f
Cwp2b p2b vss 20f
Cwp2d p2d vss 30f
Cwp2db p2db vss 30f
Cwx1p x1p vss 10f
Cwx1n x1n vss 10f
Cwx2p x2p vss 10f
Cwx2n x2n vss 10f
Cwq q vss 10f
Cwqb qb vss 10f
Cwvcmi vcmi vss 20f
.ends galley_sigma
