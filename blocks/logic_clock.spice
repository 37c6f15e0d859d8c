.subckt logic_clock clk pd clkl vdd vss

* ENABLE LATCH
* enable is set only while CLK and PD are both low and is cleared by PD, so a
* PD that falls while CLK is high waits for the falling edge, and the logic's
* first rising edge is the first whole one of CLK after PD falls, as on the
* pin. In power-down CLK reaches only the gates of Xset and Xgate, whose
* outputs are held.
Xset set clk pd vdd vss sg13g2_nor2_1
Xhold enableb enable set vdd vss sg13g2_nor2_1
Xclear enable enableb pd vdd vss sg13g2_nor2_1

* GATE
Xgate clkl clk enable vdd vss sg13g2_and2_2  $ 2x for 14 clock pins, the dout inverter and the wire, about 50 fF
Cwclkl clkl vss 10f  $ wire to the logic's clock input
.ends logic_clock
