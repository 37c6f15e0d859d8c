.subckt clkgen clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* INPUT GATE
* clkb0 = NAND(CLK, enable). Once the synchroniser holds PD, enable falls and
* clkb0 stays high, so no node behind the pin toggles in power-down. The gate
* closes just after a falling CLK edge and reopens with PD, so the first edge
* that the synchroniser sees is a falling one of CLK, as without the gate.
XMPI1 clkb0 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ light load on the 50 ohm clock pin
XMNI1 stack clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ at VSS, so CLK never charges the stack node from VDD
XMPI0 clkb0 enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ holds clkb0 high while stopped
XMNI0 clkb0 enable stack vss sg13_lv_nmos w=2u l=0.13u ng=1  $ two in series, twice the inverter's width
XMPE1 enable pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ enable = NAND(PD, pds), minimum
XMPE2 enable pds vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum
XMNE1 enable pd enable_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ minimum
XMNE2 enable_stack pds vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ minimum

* INPUT BUFFERS
XMPI2 clk0 clkb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ drives the flip-flop switches and one NOR input
XMNI2 clk0 clkb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the flip-flop switches and one NOR input
XMPI3 pdn pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum, PD is slow
XMNI3 pdn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, PD is slow

* PD SYNCHRONISER
* PD is taken on the falling edge of CLK, while p1 is ending and p2 is still held
* off by p1d, so a change of PD never cuts or starts a phase part way.
XMNM1 pdn clk0 master vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master switch, minimum
XMPM1 pdn clkb0 master vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master switch, minimum
XMPM2 masterb master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum
XMNM2 masterb master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMPM3 mk1 masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ weak keeper
XMPM4 master clk0 mk1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper on while CLK is low
XMNM4 master clkb0 mk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper on while CLK is low
XMNM3 mk2 masterb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper
XMNS1 masterb clkb0 slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave switch, minimum
XMPS1 masterb clk0 slave vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave switch, minimum
XMPS2 slaveb slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum
XMNS2 slaveb slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMPS3 sk1 slaveb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ weak keeper
XMPS4 slave clkb0 sk1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper on while CLK is high
XMNS4 slave clk0 sk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper on while CLK is high
XMNS3 sk2 slaveb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper

* While VDD ramps with PD high, the input gate can stop the clock before the
* master has taken PD. The latch then stayed between the rails up to about 0.8 V
* at ss_cold and let one p1 and one p2 through. XMNH pulls the master to its PD
* value while PD is high. It is long and weaker than the keeper, so in normal
* operation the old value still holds until CLK rises.
XMNH master pd vss vss sg13_lv_nmos w=0.3u l=4u ng=1  $ long, weaker than the master's keeper

XMPS5 pds slaveb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ drives both NOR gates and the input gate
XMNS5 pds slaveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives both NOR gates and the input gate

* PHASE 1 GATE
* s1 = NOR(clkb0, pds, p2d), so phase 1 waits for p2d to fall.
XMP1A s1a clkb0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMP1B s1b pds s1a vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMP1C s1 p2d s1b vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMN1A s1 clkb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel
XMN1B s1 pds vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel
XMN1C s1 p2d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel

* PHASE 2 GATE
XMP2A s2a clk0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMP2B s2b pds s2a vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMP2C s2 p1d s2b vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ three in series, wide for the rising edge
XMN2A s2 clk0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel
XMN2B s2 pds vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel
XMN2C s2 p1d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ one of three in parallel

* PHASE 1 DRIVERS
* The complement goes through an always-on transmission gate in place of an
* inverter, so p1 and p1b switch together.
XMP1D n1 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ fanout 4 into the 150 fF driver
XMN1D n1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ fanout 4 into the 150 fF driver
XMN1T s1 vdd t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ matches the inverter beside it
XMP1T s1 vss t1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ matches the inverter beside it
XMP1O p1 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ 150 fF in about 100 ps at ss_cold
XMN1O p1 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 150 fF in about 100 ps at ss_cold
XMP1P p1b t1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ 150 fF in about 100 ps at ss_cold
XMN1P p1b t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 150 fF in about 100 ps at ss_cold

* PHASE 1 DELAY
XMP1E e1a s1 vdd vdd sg13_lv_pmos w=0.6u l=0.65u ng=1  $ long channel sets the p1d delay
XMN1E e1a s1 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1  $ long channel sets the p1d delay
XMP1F e1b e1a vdd vdd sg13_lv_pmos w=0.6u l=0.65u ng=1  $ long channel sets the p1d delay
XMN1F e1b e1a vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1  $ long channel sets the p1d delay
XMP1G e1c e1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ restores the edge
XMN1G e1c e1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ restores the edge
XMP1H e1 e1c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ fanout 4 into the delayed drivers
XMN1H e1 e1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ fanout 4 into the delayed drivers

* PHASE 1 DELAYED DRIVERS
XMP1J n1d e1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ fanout 4 into the 300 fF driver
XMN1J n1d e1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ fanout 4 into the 300 fF driver
XMN1U e1 vdd t1d vss sg13_lv_nmos w=1u l=0.13u ng=1  $ matches the inverter beside it
XMP1U e1 vss t1d vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ matches the inverter beside it
XMP1Q p1d n1d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ 300 fF in about 100 ps at ss_cold
XMN1Q p1d n1d vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 300 fF in about 100 ps at ss_cold
XMP1R p1db t1d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ 300 fF in about 100 ps at ss_cold
XMN1R p1db t1d vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 300 fF in about 100 ps at ss_cold

* PHASE 2 DRIVERS
XMP2D n2 s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ fanout 4 into the 150 fF driver
XMN2D n2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ fanout 4 into the 150 fF driver
XMN2T s2 vdd t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ matches the inverter beside it
XMP2T s2 vss t2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ matches the inverter beside it
XMP2O p2 n2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ 150 fF in about 100 ps at ss_cold
XMN2O p2 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 150 fF in about 100 ps at ss_cold
XMP2P p2b t2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  $ 150 fF in about 100 ps at ss_cold
XMN2P p2b t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 150 fF in about 100 ps at ss_cold

* PHASE 2 DELAY
XMP2E e2a s2 vdd vdd sg13_lv_pmos w=0.6u l=0.65u ng=1  $ long channel sets the p2d delay
XMN2E e2a s2 vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1  $ long channel sets the p2d delay
XMP2F e2b e2a vdd vdd sg13_lv_pmos w=0.6u l=0.65u ng=1  $ long channel sets the p2d delay
XMN2F e2b e2a vss vss sg13_lv_nmos w=0.3u l=0.65u ng=1  $ long channel sets the p2d delay
XMP2G e2c e2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ restores the edge
XMN2G e2c e2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ restores the edge
XMP2H e2 e2c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ fanout 4 into the delayed drivers
XMN2H e2 e2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ fanout 4 into the delayed drivers

* PHASE 2 DELAYED DRIVERS
XMP2J n2d e2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ fanout 4 into the 300 fF driver
XMN2J n2d e2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ fanout 4 into the 300 fF driver
XMN2U e2 vdd t2d vss sg13_lv_nmos w=1u l=0.13u ng=1  $ matches the inverter beside it
XMP2U e2 vss t2d vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  $ matches the inverter beside it
XMP2Q p2d n2d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ 300 fF in about 100 ps at ss_cold
XMN2Q p2d n2d vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 300 fF in about 100 ps at ss_cold
XMP2R p2db t2d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ 300 fF in about 100 ps at ss_cold
XMN2R p2db t2d vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 300 fF in about 100 ps at ss_cold

.ends
