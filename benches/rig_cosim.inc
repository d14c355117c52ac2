* ------------------------------------------------------------------------------------------
* rig_cosim.inc : channel bench surroundings with the sequencer cosimulated
* ------------------------------------------------------------------------------------------
* rig_base.inc's supplies, detectors and settings, and the macro, driven by dhow_seq through
* d_cosim (seq_drive.inc) on the MCU's 1.2 V clock.
.include rig_base.inc
.include seq_drive.inc

* the MCU's 1.2 V clock, into the cosimulated sequencer only
Vclk clk_s 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
Rclk clk_s clk 100

* sequencer through d_cosim and standard-cell buffers
Xseq clk rst_n en dual tint1 tint0 dvdd 0 s_pd s_rst s_drst s_top_r s_in_r s_out_r s_top_e s_in_e s_out_e
+ s_az held0 held1 held2 s_pd_b s_top_r_b s_in_r_b s_out_r_b s_top_e_b s_in_e_b s_out_e_b seq_drive

* the macro, vout into 10 pF
Xdut avdd dvdd 0 din vdet ibias vout csel0 csel1 s_pd s_rst s_drst s_top_r s_in_r s_out_r
+ s_top_e s_in_e s_out_e s_az din_b csel_b0 csel_b1 s_pd_b s_top_r_b s_in_r_b s_out_r_b s_top_e_b
+ s_in_e_b s_out_e_b dhow_ramp
Cload vout 0 10p
