dhow-ramp slope ratio: 0.25 pF against 2 pF in one run, two channels
* ------------------------------------------------------------------------------------------
* ratio.sp : slope per unit current, csel 0 over csel 3
* ------------------------------------------------------------------------------------------
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param t_stop=27.8u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc

* the 2 pF channel beside the 0.25 pF one, on the same sequencer and supplies
.param iph_large={1.2*2p/10u}
Xmout3 ibias3 mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Iph3 vdet_s pd3_a pwl(0 0 {t_avdd} {iph_large})
Cpd3 vdet_s pd3_a 2p
Rpd3 vdet_s pd3_a 1g
Vmeas3 pd3_a din3 0
Rcs30 dvdd csel30 1k
Rcs31 dvdd csel31 1k
Vcsel3 csel3_n 0 3
Rcsel3 csel3_n 0 1meg
Xdut3 avdd dvdd 0 din3 vdet ibias3 vout3 csel30 csel31 s_pd s_rst s_drst s_top_r s_in_r s_out_r
+ s_top_e s_in_e s_out_e s_az dhow_ramp
Cload3 vout3 0 10p

.save time v(xdut.out) i(vmeas) v(xdut.rst_h) v(xdut.top_e_h) v(csel_n)
+ v(xdut3.out) i(vmeas3) v(xdut3.rst_h) v(xdut3.top_e_h) v(csel3_n)
.tran 2n {t_stop} 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata ratio_small.txt v(xdut.out) i(vmeas) v(xdut.rst_h) v(xdut.top_e_h) v(csel_n)
wrdata ratio_large.txt v(xdut3.out) i(vmeas3) v(xdut3.rst_h) v(xdut3.top_e_h) v(csel3_n)
.endc
.end
