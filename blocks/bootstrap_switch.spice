.subckt bootstrap_switch in out on onb vdd vss

* SWITCH
XNswitch out gate in vss sg13_lv_nmos w=20u l=0.13u ng=4  $ about 75 ohm at ss_cold, within 7% over 0.45 to 0.75 V

* BOOST CAPACITOR
* Charged to VDD while on is low, then placed between in and gate. The wells
* of XPcharge and XPtop sit on top, which rises to in + VDD.
XCboost top bottom cap_cmim w=18u l=18u  $ 0.49 pF, about 7x the gate node, so Vgs is 0.94 V at 1.08 V
XPcharge top gate vdd top sg13_lv_pmos w=2u l=0.13u  $ off while gate is boosted
XNbottom bottom onb vss vss sg13_lv_nmos w=2u l=0.13u

* BOTTOM HOLD
* bottom is held at VSS for 0.2 ns (ff_cold) to 0.6 ns (ss_cold) after on
* rises, while gate takes its charge from top. Released at once, bottom floated
* and fell 0.25 V below VSS, which put 1.55 V across XNpass and XPpass at ff_cold.
XPdelay delay onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNdelay delay onb vss vss sg13_lv_nmos w=0.3u l=0.13u
XCdelay delay vss cap_cmim w=3.65u l=3.65u  $ 20 fF sets the delay; long channels here overshot the rails by 0.15 V
XPrelease release delay vdd vdd sg13_lv_pmos w=2u l=0.13u  $ holds release against XNlate's gate coupling
XNrelease release delay vss vss sg13_lv_nmos w=1u l=0.13u
XNlate bottom release vss vss sg13_lv_nmos w=4u l=0.13u  $ carries the gate charging current

* ON PHASE
XPtop gate pass top top sg13_lv_pmos w=2u l=0.13u  $ gate settles in 0.8 ns at ss_cold, slow enough for XNlate
XNinput bottom gate in vss sg13_lv_nmos w=4u l=0.13u
XNpass pass on bottom vss sg13_lv_nmos w=1u l=0.13u  $ starts XPtop
XNhold pass gate bottom vss sg13_lv_nmos w=0.5u l=0.13u  $ holds pass at in where XNpass cannot
XPpass pass on vdd vdd sg13_lv_pmos w=2u l=0.13u  $ overrides XNhold, so XPtop is off before gate is cleared

* OFF PHASE
* The cascode keeps XNclear's drain below VDD while gate is boosted.
XNcascode gate vdd clear vss sg13_lv_nmos w=4u l=0.13u  $ gate down in about 0.15 ns, before p2 rises
XNclear clear onb vss vss sg13_lv_nmos w=4u l=0.13u

.ends bootstrap_switch
