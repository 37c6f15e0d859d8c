.subckt integ1 inp inn outp outn x2p x2n vrefp vrefn vcm vcmi vbp_tail vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd vss

Xcore sumn sump outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss
+ topp topn csp csn cgp cgn inp inn atest test pd int1_core

* INPUT SAMPLING, P1D
* Bootstrapped, because a transmission gate here is near cut-off at 0.6 V at
* ss_cold and 1.08 V. Its signal-dependent resistance set how the top-plate
* switch's channel charge split, which gave -56 dBc of harmonics.
Xbootp inp csp p1d p1db vdd vss bootstrap_switch
Xbootn inn csn p1d p1db vdd vss bootstrap_switch

* DAC, P2D WITH Q OR QB
* VREFP (0.8 V) through PMOS, VREFN (0.4 V) through NMOS. These switches and
* the phase 2 top plates are in series with Cs1 while it integrates; at half
* these widths settling took 12.7 ns at ss_cold.
Xdac p2d q qb refp_p_b refn_p refp_n_b refn_n vdd vss dac_logic
XPrefp csp refp_p_b vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=8  $ settling at ss_cold, see above
XNrefp csp refn_p vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4  $ settling at ss_cold, see above
XPrefn csn refp_n_b vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=8
XNrefn csn refn_n vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4

* TOP PLATES, P1 TO VCMI AND P2 TO THE SUMMING NODE
* The summing node of the P side is the OTA's inn (sump).
XNtp1p topp p1 vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 0.78 V overdrive at VCMI
XNtp1n topn p1 vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2
XNtp2p topp p2 sump vss sg13_lv_nmos w=16u l=0.13u ng=4  $ settling at ss_cold
XNtp2n topn p2 sumn vss sg13_lv_nmos w=16u l=0.13u ng=4

* RESONATOR, X2 LEADS CROSSED
* The P-side Cg samples x2n, so the branch subtracts g x2.
XNgs1p cgp p1d x2n vss sg13_lv_nmos w=0.5u l=0.13u  $ 6.7 fF only
XPgs1p cgp p1db x2n vdd sg13_lv_pmos w=1u l=0.13u
XNgs1n cgn p1d x2p vss sg13_lv_nmos w=0.5u l=0.13u
XPgs1n cgn p1db x2p vdd sg13_lv_pmos w=1u l=0.13u
XNgs2p cgp p2d vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPgs2p cgp p2db vcm vdd sg13_lv_pmos w=1u l=0.13u
XNgs2n cgn p2d vcm vss sg13_lv_nmos w=0.5u l=0.13u
XPgs2n cgn p2db vcm vdd sg13_lv_pmos w=1u l=0.13u

* WIRES
Cwcsp csp vss 10f
Cwcsn csn vss 10f
Cwx2p cgp vss 2f
Cwx2n cgn vss 2f
.ends integ1
