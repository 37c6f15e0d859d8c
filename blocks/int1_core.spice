.subckt int1_core inp inn outp outn x2p x2n vrefp vrefn vcm vcmi vbp_tail vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd vss

* OTA
* The P side's summing node (sump) is the OTA's inn.
Xota sumn sump outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss ota1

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

* CS1, 4 UNITS A SIDE
* Unit is 11.49 um square, 0.2 pF with the 40 aF/um edge term. The top plate
* has the smaller parasitic, so it faces the summing node side.
XCs1p1 topp csp cap_cmim w=11.49u l=11.49u
XCs1p2 topp csp cap_cmim w=11.49u l=11.49u
XCs1p3 topp csp cap_cmim w=11.49u l=11.49u
XCs1p4 topp csp cap_cmim w=11.49u l=11.49u
XCs1n1 topn csn cap_cmim w=11.49u l=11.49u
XCs1n2 topn csn cap_cmim w=11.49u l=11.49u
XCs1n3 topn csn cap_cmim w=11.49u l=11.49u
XCs1n4 topn csn cap_cmim w=11.49u l=11.49u

* CI1, 16 UNITS A SIDE
XCi1p1 sump outp cap_cmim w=11.49u l=11.49u
XCi1p2 sump outp cap_cmim w=11.49u l=11.49u
XCi1p3 sump outp cap_cmim w=11.49u l=11.49u
XCi1p4 sump outp cap_cmim w=11.49u l=11.49u
XCi1p5 sump outp cap_cmim w=11.49u l=11.49u
XCi1p6 sump outp cap_cmim w=11.49u l=11.49u
XCi1p7 sump outp cap_cmim w=11.49u l=11.49u
XCi1p8 sump outp cap_cmim w=11.49u l=11.49u
XCi1p9 sump outp cap_cmim w=11.49u l=11.49u
XCi1p10 sump outp cap_cmim w=11.49u l=11.49u
XCi1p11 sump outp cap_cmim w=11.49u l=11.49u
XCi1p12 sump outp cap_cmim w=11.49u l=11.49u
XCi1p13 sump outp cap_cmim w=11.49u l=11.49u
XCi1p14 sump outp cap_cmim w=11.49u l=11.49u
XCi1p15 sump outp cap_cmim w=11.49u l=11.49u
XCi1p16 sump outp cap_cmim w=11.49u l=11.49u
XCi1n1 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n2 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n3 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n4 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n5 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n6 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n7 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n8 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n9 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n10 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n11 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n12 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n13 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n14 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n15 sumn outn cap_cmim w=11.49u l=11.49u
XCi1n16 sumn outn cap_cmim w=11.49u l=11.49u

* RESONATOR CG
* 2.06 um square gives 6.7 fF, g = Cg/Ci1 = 2.1e-3. It shares the Cs1 top plate.
XCgp topp cgp cap_cmim w=2.06u l=2.06u
XCgn topn cgn cap_cmim w=2.06u l=2.06u

* TRIM TEST MODE
Xreplica inp inn atest test vbp_tail pd p1 p1b p2 p2b vdd vss trim_replica

.ends int1_core
