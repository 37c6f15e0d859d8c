.subckt trim_replica inp inn atest test vbp_tail pd p1 p1b p2 p2b vdd vss

* TEST ENABLE
* en is high only with TEST high and PD low.
Xtinvn testb test vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtinvp testb test vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xenp1 en_mid testb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ NOR of testb and PD, two in series
Xenp2 en pd en_mid vdd sg13_lv_pmos w=1.2u l=0.13u
Xenn1 en testb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xenn2 en pd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
Xeinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* TAIL GATE
* vbp_tail while enabled, so the replica follows the trim code; VDD otherwise.
Xgaten gate en vbp_tail vss sg13_lv_nmos w=1u l=0.13u
Xgatep gate enb vbp_tail vdd sg13_lv_pmos w=2u l=0.13u
Xgateoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u

* GM REPLICA
* A tenth of ota1's tail and pair, same 5 um fingers and length, so the same
* current density and gm/Id.
Xtail tail gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  $ 35 uA at nominal trim
Xpair1 drain1 inp tail tail sg13_lv_pmos w=10u l=0.5u ng=2
Xpair2 drain2 inn tail tail sg13_lv_pmos w=10u l=0.5u ng=2

* DIFFERENCE TO ATEST
* The node sinks drain1's current and sources drain2's, so I(ATEST) is the
* pair's differential current. The mirrors run in strong inversion: in weak
* inversion their gain moved 3% over process with the drain voltage, and the
* reading with it. At 4 um width the diodes lifted the pair drains to 0.65 V
* at ss and code 14, 0.25 V below the tail, and the gm reading flattened.
Xdio1 drain1 drain1 vss vss sg13_lv_nmos w=10u l=4u ng=2  $ drains about 0.1 V lower
Xdio2 drain2 drain2 vss vss sg13_lv_nmos w=10u l=4u ng=2  $ drains about 0.1 V lower
Xsink1 diff drain1 vss vss sg13_lv_nmos w=10u l=4u ng=2  $ matches its diode
Xsink2 turn drain2 vss vss sg13_lv_nmos w=10u l=4u ng=2  $ matches its diode
Xturn turn turn vdd vdd sg13_lv_pmos w=10u l=4u ng=2
Xsource diff turn vdd vdd sg13_lv_pmos w=10u l=4u ng=2
Xdiffn diff en atest vss sg13_lv_nmos w=2u l=0.13u  $ opens ATEST outside test mode
Xdiffp diff enb atest vdd sg13_lv_pmos w=4u l=0.13u

* CAPACITANCE REPLICA
* Eight units of int1_core's 0.2 pF cell, bottom plates at VSS. Charged to
* ATEST in phase 1 and emptied in phase 2, it draws C fs V(ATEST) on average.
Xcap1 plate vss cap_cmim w=11.49u l=11.49u
Xcap2 plate vss cap_cmim w=11.49u l=11.49u
Xcap3 plate vss cap_cmim w=11.49u l=11.49u
Xcap4 plate vss cap_cmim w=11.49u l=11.49u
Xcap5 plate vss cap_cmim w=11.49u l=11.49u
Xcap6 plate vss cap_cmim w=11.49u l=11.49u
Xcap7 plate vss cap_cmim w=11.49u l=11.49u
Xcap8 plate vss cap_cmim w=11.49u l=11.49u

* PLATE SWITCH GATES
* charge = p1 and en, empty = p2 or not en
Xchp1 ch_mid p1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xchp2 charge enb ch_mid vdd sg13_lv_pmos w=1.2u l=0.13u
Xchn1 charge p1b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xchn2 charge enb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xchinvn chargeb charge vss vss sg13_lv_nmos w=0.5u l=0.13u
Xchinvp chargeb charge vdd vdd sg13_lv_pmos w=1u l=0.13u
Xemn1 em_mid p2b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xemn2 empty en em_mid vss sg13_lv_nmos w=0.6u l=0.13u
Xemp1 empty p2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xemp2 empty en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* PLATE SWITCHES
* 1.6 pF through about 400 ohm settles in a tenth of a phase.
Xchargen plate charge atest vss sg13_lv_nmos w=4u l=0.13u
Xchargep plate chargeb atest vdd sg13_lv_pmos w=8u l=0.13u
Xempty plate empty vss vss sg13_lv_nmos w=4u l=0.13u

.ends trim_replica
