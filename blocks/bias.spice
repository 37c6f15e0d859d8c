.subckt bias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd vss

* POWER-DOWN CONTROL
Xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ logic inverter
Xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u  $ logic inverter
Xoffref iref pd vss vss sg13_lv_nmos w=2u l=0.13u  $ sinks IREF and stops every NMOS mirror

* REFERENCE DIODE
* Every NMOS mirror shares one footer, which stacks their leakage in power-down.
Xfoot mirror_src pdb vss vss sg13_lv_nmos w=20u l=0.13u  $ about 1 mV at the 48 uA of all mirrors
Xref iref iref mirror_src vss sg13_lv_nmos w=10u l=1u ng=10  $ 1 uA a finger

* TAIL BANK FOR OTA1
Xfix1 vbp_tail1 iref mirror_src vss sg13_lv_nmos w=8u l=1u ng=8  $ 8 fixed units
Xleg10 n10 iref mirror_src vss sg13_lv_nmos w=1u l=1u ng=1  $ 1 unit
Xleg11 n11 iref mirror_src vss sg13_lv_nmos w=2u l=1u ng=2  $ 2 units
Xleg12 n12 iref mirror_src vss sg13_lv_nmos w=4u l=1u ng=4  $ 4 units
Xleg13 n13 iref mirror_src vss sg13_lv_nmos w=8u l=1u ng=8  $ 8 units
Xsw10 vbp_tail1 trim0 n10 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw11 vbp_tail1 trim1 n11 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw12 vbp_tail1 trim2 n12 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw13 vbp_tail1 trim3 n13 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xdio1 vbp_tail1 vbp_tail1 vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4  $ 4.5 um fingers, so ota1 runs 11% above a tail finger ratio of 20 for settling at ss_hot
Xoff1 vbp_tail1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ power-down pull-up

* TAIL BANK FOR OTA2
Xfix2 vbp_tail2 iref mirror_src vss sg13_lv_nmos w=8u l=1u ng=8  $ 8 fixed units
Xleg20 n20 iref mirror_src vss sg13_lv_nmos w=1u l=1u ng=1  $ 1 unit
Xleg21 n21 iref mirror_src vss sg13_lv_nmos w=2u l=1u ng=2  $ 2 units
Xleg22 n22 iref mirror_src vss sg13_lv_nmos w=4u l=1u ng=4  $ 4 units
Xleg23 n23 iref mirror_src vss sg13_lv_nmos w=8u l=1u ng=8  $ 8 units
Xsw20 vbp_tail2 trim0 n20 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw21 vbp_tail2 trim1 n21 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw22 vbp_tail2 trim2 n22 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xsw23 vbp_tail2 trim3 n23 vss sg13_lv_nmos w=1u l=0.13u  $ drop under 10 mV at 8 uA
Xdio2 vbp_tail2 vbp_tail2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  $ same level as the OTA1 bank
Xoff2 vbp_tail2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ power-down pull-up

* SINK REFERENCE
Xcmsrc vbn_cm vbp_tail1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  $ tail/40, follows the trim
Xcmdio vbn_cm vbn_cm vss vss sg13_lv_nmos w=2.6u l=1u ng=1  $ sink length, width set for the output common mode at VCM
Xoffcm vbn_cm pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down pull-down

* FIXED PMOS REFERENCE
Xfixi vbpi iref mirror_src vss sg13_lv_nmos w=5u l=1u ng=5  $ 5 uA
Xdioi vbpi vbpi vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1  $ mirror master for the fixed branches
Xoffi vbpi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ power-down pull-up

* PMOS CASCODE GATE
Xpcleg vbp_cas iref mirror_src vss sg13_lv_nmos w=5u l=1u ng=5  $ 5 uA
Xpcdio vbp_cas vbp_cas vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1  $ leaves the top sources about 0.15 V
Xoffpc vbp_cas pdb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ power-down pull-up

* NMOS CASCODE GATE
Xncsrc vbn_cas vbpi vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1  $ 7.5 uA
Xncdio vbn_cas vbn_cas vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1  $ cascode L at 4x its density, leaves the sinks about 0.2 V
Xoffnc vbn_cas pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down pull-down

* INPUT COMMON MODE
Xvcsrc vcmi vbpi vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  $ 10 uA
Xvcdio vcmi vcmi vss vss sg13_lv_nmos w=80u l=0.5u ng=16  $ weak inversion, 0.21 to 0.32 V over corners
Xvcdec vcmi vss cap_cmim w=51.6u l=51.6u  $ 4 pF holds the plate charge of both stages
Xoffvc vcmi pd vss vss sg13_lv_nmos w=1u l=0.13u  $ power-down pull-down

.ends bias
