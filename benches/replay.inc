* ------------------------------------------------------------------------------------------
* replay.inc : the sequencer's recorded outputs into the macro's pins through stdcell buffers
* ------------------------------------------------------------------------------------------
* Needs a recording (nodes r_<name>, 0 or 1 V) before it. Each output is scaled to the core
* supply, as d_cosim's output bridge gives it, and buffered as in seq_drive.inc.
Ba_pd       a_pd       0 v={dvdd*v(r_pd)}
Ba_rst      a_rst      0 v={dvdd*v(r_rst)}
Ba_drst     a_drst     0 v={dvdd*v(r_drst)}
Ba_top_r    a_top_r    0 v={dvdd*v(r_top_r)}
Ba_in_r     a_in_r     0 v={dvdd*v(r_in_r)}
Ba_out_r    a_out_r    0 v={dvdd*v(r_out_r)}
Ba_top_e    a_top_e    0 v={dvdd*v(r_top_e)}
Ba_in_e     a_in_e     0 v={dvdd*v(r_in_e)}
Ba_out_e    a_out_e    0 v={dvdd*v(r_out_e)}
Ba_az       a_az       0 v={dvdd*v(r_az)}
Ba_pd_b     a_pd_b     0 v={dvdd*v(r_pd_b)}
Ba_top_r_b  a_top_r_b  0 v={dvdd*v(r_top_r_b)}
Ba_in_r_b   a_in_r_b   0 v={dvdd*v(r_in_r_b)}
Ba_out_r_b  a_out_r_b  0 v={dvdd*v(r_out_r_b)}
Ba_top_e_b  a_top_e_b  0 v={dvdd*v(r_top_e_b)}
Ba_in_e_b   a_in_e_b   0 v={dvdd*v(r_in_e_b)}
Ba_out_e_b  a_out_e_b  0 v={dvdd*v(r_out_e_b)}
Ba_held0    a_held0    0 v={dvdd*v(r_held0)}
Ba_held1    a_held1    0 v={dvdd*v(r_held1)}
Ba_held2    a_held2    0 v={dvdd*v(r_held2)}
Xbuf_pd       s_pd       a_pd       dvdd 0 sg13g2_buf_2
Xbuf_rst      s_rst      a_rst      dvdd 0 sg13g2_buf_2
Xbuf_drst     s_drst     a_drst     dvdd 0 sg13g2_buf_2
Xbuf_top_r    s_top_r    a_top_r    dvdd 0 sg13g2_buf_2
Xbuf_in_r     s_in_r     a_in_r     dvdd 0 sg13g2_buf_2
Xbuf_out_r    s_out_r    a_out_r    dvdd 0 sg13g2_buf_2
Xbuf_top_e    s_top_e    a_top_e    dvdd 0 sg13g2_buf_2
Xbuf_in_e     s_in_e     a_in_e     dvdd 0 sg13g2_buf_2
Xbuf_out_e    s_out_e    a_out_e    dvdd 0 sg13g2_buf_2
Xbuf_az       s_az       a_az       dvdd 0 sg13g2_buf_2
Xbuf_pd_b     s_pd_b     a_pd_b     dvdd 0 sg13g2_buf_2
Xbuf_top_r_b  s_top_r_b  a_top_r_b  dvdd 0 sg13g2_buf_2
Xbuf_in_r_b   s_in_r_b   a_in_r_b   dvdd 0 sg13g2_buf_2
Xbuf_out_r_b  s_out_r_b  a_out_r_b  dvdd 0 sg13g2_buf_2
Xbuf_top_e_b  s_top_e_b  a_top_e_b  dvdd 0 sg13g2_buf_2
Xbuf_in_e_b   s_in_e_b   a_in_e_b   dvdd 0 sg13g2_buf_2
Xbuf_out_e_b  s_out_e_b  a_out_e_b  dvdd 0 sg13g2_buf_2
Xbuf_held0    held0      a_held0    dvdd 0 sg13g2_buf_2
Xbuf_held1    held1      a_held1    dvdd 0 sg13g2_buf_2
Xbuf_held2    held2      a_held2    dvdd 0 sg13g2_buf_2
