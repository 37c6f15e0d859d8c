.subckt sd_ctrl clk pd test q trim_in0 trim_in1 trim_in2 trim_in3 dout ready trim0 trim1 trim2 trim3 vdd vss

* INPUT BRIDGES
aread [%vd(clk vss) %vd(pd vss) %vd(test vss) %vd(q vss) %vd(trim_in0 vss) %vd(trim_in1 vss) %vd(trim_in2 vss) %vd(trim_in3 vss)]
+ [dclk dpd dtest dq dtrim_in0 dtrim_in1 dtrim_in2 dtrim_in3] sd_ctrl_read
.model sd_ctrl_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC IN ICARUS
* The delay stands for the clock-to-output time of the kit's flip-flops.
alogic [dclk dpd dtest dq dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0] [ddout dready dtrim3 dtrim2 dtrim1 dtrim0] sd_ctrl_logic
.model sd_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sd_ctrl.vvp"] delay=150p

* OUTPUT BRIDGES
adrive [ddout dready dtrim0 dtrim1 dtrim2 dtrim3]
+ [%vd(ndout vss) %vd(nready vss) %vd(ntrim0 vss) %vd(ntrim1 vss) %vd(ntrim2 vss) %vd(ntrim3 vss)] sd_ctrl_drive
.model sd_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT BUFFERS
xbuf_dout dout ndout vdd vss sg13g2_buf_1
xbuf_ready ready nready vdd vss sg13g2_buf_1
xbuf_trim0 trim0 ntrim0 vdd vss sg13g2_buf_1
xbuf_trim1 trim1 ntrim1 vdd vss sg13g2_buf_1
xbuf_trim2 trim2 ntrim2 vdd vss sg13g2_buf_1
xbuf_trim3 trim3 ntrim3 vdd vss sg13g2_buf_1

.ends
