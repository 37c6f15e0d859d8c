.subckt ota1 inp inn outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss

* INPUT PAIR AND TAIL
Xtail tail vbp_tail vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80  $ about 380 uA at nominal trim, same finger width as the sources
Xpair1 foldn inp tail tail sg13_lv_pmos w=200u l=0.5u ng=40  $ 100 um^2 for flicker, gm/Id about 14 at 190 uA
Xpair2 foldp inn tail tail sg13_lv_pmos w=200u l=0.5u ng=40  $ 100 um^2 for flicker, gm/Id about 14 at 190 uA

* FOLDING SINKS
Xsink1 foldp cmfb vss vss sg13_lv_nmos w=96u l=1u ng=16  $ tail/2 plus branch, L for flicker, gate area held down for the CMFB node
Xsink2 foldn cmfb vss vss sg13_lv_nmos w=96u l=1u ng=16  $ tail/2 plus branch, L for flicker, gate area held down for the CMFB node

* CASCODES
Xcasn1 outp vbn_cas foldp vss sg13_lv_nmos w=48u l=0.3u ng=8  $ low 1/gm keeps the pair current out of the sink
Xcasn2 outn vbn_cas foldn vss sg13_lv_nmos w=48u l=0.3u ng=8  $ low 1/gm keeps the pair current out of the sink
Xcasp1 outp vbp_cas srcp vdd sg13_lv_pmos w=200u l=0.5u ng=40  $ low VEG, shares 0.28 V with its source
Xcasp2 outn vbp_cas srcn vdd sg13_lv_pmos w=200u l=0.5u ng=40  $ low VEG, shares 0.28 V with its source

* TOP SOURCES
Xsrc1 srcp vbp_tail vdd vdd sg13_lv_pmos w=380u l=1u ng=76  $ branch at 0.55 of the tail, long for flicker
Xsrc2 srcn vbp_tail vdd vdd sg13_lv_pmos w=380u l=1u ng=76  $ branch at 0.55 of the tail, long for flicker

* COMMON-MODE SENSE CAPACITORS
Xccp cmfb outp cap_cmim w=10u l=10u  $ 0.15 pF, divider against the long sink gates for the common-mode loop
Xccn cmfb outn cap_cmim w=10u l=10u  $ 0.15 pF, divider against the long sink gates for the common-mode loop

* REFRESH CAPACITORS
Xcrp crtp crbp cap_cmim w=10u l=10u  $ 0.15 pF, as the sense cap, so the common mode starts within about 10 clocks
Xcrn crtn crbn cap_cmim w=10u l=10u  $ 0.15 pF, as the sense cap, so the common mode starts within about 10 clocks

* REFRESH SWITCHES, PHASE 2 PRECHARGE
Xs2bpn crbp p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2bpp crbp p2b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2tpn crtp p2 vbn_cm vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2tpp crtp p2b vbn_cm vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2bnn crbn p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2bnp crbn p2b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2tnn crtn p2 vbn_cm vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, 50 fF settles in well under a phase
Xs2tnp crtn p2b vbn_cm vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, 50 fF settles in well under a phase

* REFRESH SWITCHES, PHASE 1 SHARE
Xs1bpn crbp p1 outp vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, small load on the output
Xs1bpp crbp p1b outp vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, small load on the output
Xs1tpn crtp p1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, small load on the output
Xs1tpp crtp p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, small load on the output
Xs1bnn crbn p1 outn vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, small load on the output
Xs1bnp crbn p1b outn vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, small load on the output
Xs1tnn crtn p1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, small load on the output
Xs1tnp crtn p1b cmfb vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, small load on the output

.ends ota1
