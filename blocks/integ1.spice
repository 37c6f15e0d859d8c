.subckt integ1 inp inn outp outn x2p x2n vrefp vrefn vcm vcmi vbp_tail vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd vss

* DRAWN CORE
* Switches, bootstrap circuits and DAC gates are drawn with ota1 and the
* array, so their plate and summing-node wiring comes from the extraction.
Xcore inp inn outp outn x2p x2n vrefp vrefn vcm vcmi vbp_tail vbp_cas vbn_cas vbn_cm
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb atest test pd vdd vss int1_core
.ends integ1
