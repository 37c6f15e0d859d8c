.subckt int1_core inp inn outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss
+ topp topn csp csn cgp cgn rinp rinn atest test pd

* OTA
Xota inp inn outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss ota1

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
* The P-side summing node is the OTA's inn, fed back from outp.
XCi1p1 inn outp cap_cmim w=11.49u l=11.49u
XCi1p2 inn outp cap_cmim w=11.49u l=11.49u
XCi1p3 inn outp cap_cmim w=11.49u l=11.49u
XCi1p4 inn outp cap_cmim w=11.49u l=11.49u
XCi1p5 inn outp cap_cmim w=11.49u l=11.49u
XCi1p6 inn outp cap_cmim w=11.49u l=11.49u
XCi1p7 inn outp cap_cmim w=11.49u l=11.49u
XCi1p8 inn outp cap_cmim w=11.49u l=11.49u
XCi1p9 inn outp cap_cmim w=11.49u l=11.49u
XCi1p10 inn outp cap_cmim w=11.49u l=11.49u
XCi1p11 inn outp cap_cmim w=11.49u l=11.49u
XCi1p12 inn outp cap_cmim w=11.49u l=11.49u
XCi1p13 inn outp cap_cmim w=11.49u l=11.49u
XCi1p14 inn outp cap_cmim w=11.49u l=11.49u
XCi1p15 inn outp cap_cmim w=11.49u l=11.49u
XCi1p16 inn outp cap_cmim w=11.49u l=11.49u
XCi1n1 inp outn cap_cmim w=11.49u l=11.49u
XCi1n2 inp outn cap_cmim w=11.49u l=11.49u
XCi1n3 inp outn cap_cmim w=11.49u l=11.49u
XCi1n4 inp outn cap_cmim w=11.49u l=11.49u
XCi1n5 inp outn cap_cmim w=11.49u l=11.49u
XCi1n6 inp outn cap_cmim w=11.49u l=11.49u
XCi1n7 inp outn cap_cmim w=11.49u l=11.49u
XCi1n8 inp outn cap_cmim w=11.49u l=11.49u
XCi1n9 inp outn cap_cmim w=11.49u l=11.49u
XCi1n10 inp outn cap_cmim w=11.49u l=11.49u
XCi1n11 inp outn cap_cmim w=11.49u l=11.49u
XCi1n12 inp outn cap_cmim w=11.49u l=11.49u
XCi1n13 inp outn cap_cmim w=11.49u l=11.49u
XCi1n14 inp outn cap_cmim w=11.49u l=11.49u
XCi1n15 inp outn cap_cmim w=11.49u l=11.49u
XCi1n16 inp outn cap_cmim w=11.49u l=11.49u

* RESONATOR CG
* 2.06 um square gives 6.7 fF, g = Cg/Ci1 = 2.1e-3. It shares the Cs1 top plate.
XCgp topp cgp cap_cmim w=2.06u l=2.06u
XCgn topn cgn cap_cmim w=2.06u l=2.06u

* TRIM TEST MODE
Xreplica rinp rinn atest test vbp_tail pd p1 p1b p2 p2b vdd vss trim_replica

.ends int1_core
