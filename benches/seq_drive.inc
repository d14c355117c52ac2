* ------------------------------------------------------------
* seq_drive.inc : dhow_seq cosimulated, driving through stdcell buffers
* ------------------------------------------------------------
* Needs .param dvdd and the sg13g2_stdcell netlist in the deck, and
* build/rtl/dhow_seq_cosim.vvp from make rtl.

.subckt seq_drive clk rst_n en dual tint1 tint0 dvdd vss pd rst drst top_r in_r out_r top_e in_e out_e az
+ held0 held1 held2 pd_b top_r_b in_r_b out_r_b top_e_b in_e_b out_e_b

* inputs at half the core supply
* One threshold for both levels: a gap would give unknown states, and
* an unknown clock counts as two rising edges in Verilog.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(dual vss) %vd(tint1 vss) %vd(tint0 vss)]
+    [d_clk d_rst_n d_en d_dual d_tint1 d_tint0] seq_in
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* sequencer, one input and one output vector (msb first)
Aseq [d_clk d_rst_n d_en d_dual d_tint1 d_tint0]
+    [d_pd d_rst d_drst d_top_r d_in_r d_out_r d_top_e d_in_e d_out_e d_az d_held2 d_held1 d_held0
+     d_pd_b d_top_r_b d_in_r_b d_out_r_b d_top_e_b d_in_e_b d_out_e_b] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/dhow_seq_cosim.vvp"]

* back to voltage at the buffer inputs
Aout [d_pd d_rst d_drst d_top_r d_in_r d_out_r d_top_e d_in_e d_out_e d_az d_held2 d_held1 d_held0
+     d_pd_b d_top_r_b d_in_r_b d_out_r_b d_top_e_b d_in_e_b d_out_e_b]
+    [%vd(a_pd vss) %vd(a_rst vss) %vd(a_drst vss) %vd(a_top_r vss) %vd(a_in_r vss) %vd(a_out_r vss)
+     %vd(a_top_e vss) %vd(a_in_e vss) %vd(a_out_e vss) %vd(a_az vss) %vd(a_held2 vss) %vd(a_held1 vss)
+     %vd(a_held0 vss) %vd(a_pd_b vss) %vd(a_top_r_b vss) %vd(a_in_r_b vss) %vd(a_out_r_b vss)
+     %vd(a_top_e_b vss) %vd(a_in_e_b vss) %vd(a_out_e_b vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.5n t_fall=0.5n input_load=1f

* output drivers
Xbuf_pd    pd    a_pd    dvdd vss sg13g2_buf_2
Xbuf_rst   rst   a_rst   dvdd vss sg13g2_buf_2
Xbuf_drst  drst  a_drst  dvdd vss sg13g2_buf_2
Xbuf_top_r top_r a_top_r dvdd vss sg13g2_buf_2
Xbuf_in_r  in_r  a_in_r  dvdd vss sg13g2_buf_2
Xbuf_out_r out_r a_out_r dvdd vss sg13g2_buf_2
Xbuf_top_e top_e a_top_e dvdd vss sg13g2_buf_2
Xbuf_in_e  in_e  a_in_e  dvdd vss sg13g2_buf_2
Xbuf_out_e out_e a_out_e dvdd vss sg13g2_buf_2
Xbuf_az    az    a_az    dvdd vss sg13g2_buf_2
Xbuf_held0 held0 a_held0 dvdd vss sg13g2_buf_2
Xbuf_held1 held1 a_held1 dvdd vss sg13g2_buf_2
Xbuf_held2 held2 a_held2 dvdd vss sg13g2_buf_2
Xbuf_pd_b    pd_b    a_pd_b    dvdd vss sg13g2_buf_2
Xbuf_top_r_b top_r_b a_top_r_b dvdd vss sg13g2_buf_2
Xbuf_in_r_b  in_r_b  a_in_r_b  dvdd vss sg13g2_buf_2
Xbuf_out_r_b out_r_b a_out_r_b dvdd vss sg13g2_buf_2
Xbuf_top_e_b top_e_b a_top_e_b dvdd vss sg13g2_buf_2
Xbuf_in_e_b  in_e_b  a_in_e_b  dvdd vss sg13g2_buf_2
Xbuf_out_e_b out_e_b a_out_e_b dvdd vss sg13g2_buf_2

.ends seq_drive
