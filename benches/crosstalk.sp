dhow-ramp crosstalk: one channel's read with the other dark, at full scale and over-ranged
* ------------------------------------------------------------------------------------------
* crosstalk.sp : three dual conversions with one channel's photocurrent stepped, the sequencer
* replayed
* ------------------------------------------------------------------------------------------
* aggressor 0 lights channel A and keeps B dark; aggressor 1 lights B and keeps A dark. The lit
* channel's photocurrent, in units of its full scale, per conversion numbered from 0:
*   0   0   both dark: the reference
*   1   1   the dark channel's read with the other at full scale
*   2   2   the same with the other over-ranged: its out reaches the load stack's floor before
*           the end sample, its load leaves saturation (design review B1)
* Each step falls 0.55 us before a reset release, after the last read of the conversion before
* (B's end read ends 0.6 us before the release) and while both CTIAs are in reset with their
* detector resets carrying the current, so each conversion sees one steady current from its
* release to its last read, as a steady light gives. The sequencer's outputs are replayed from
* build/rtl/replay/dual_t0.inc (rig.inc's stimulus 2; make rtl, rtl/dhow_seq_record.sv, en at
* 2 us, dual throughout), so this deck's en, dual and tint must stay as the recording has them.
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param dual=1 stimulus=2                         $ after rig.inc: the last .param holds
.param iph=0 iph_b=0                             $ rig.inc's own sources carry nothing here
.param t_rel={t_en + 0.25u + t_wake}             $ first reset release
.param t_per=23.4u                               $ a dual conversion at tint 0
.param t_stop={t_rel + 3*t_per + 0.35u}
.param aggressor=0                               $ 0: A lit, B dark; 1: B lit, A dark
.param fs_a={1.2*cf_nom/t_ramp*(aggressor == 0)} fs_b={1.2*cf_nom_b/t_ramp*(aggressor == 1)}
.param t1={t_rel + t_per - 0.55u} t2={t1 + t_per}

* stepped photocurrents: conversion k's current from t_k on, 2 ns steps while both cores are in reset
Ixa vdet_s pd_a pwl(0 0 {t1} 0 {t1+2n} {fs_a} {t2} {fs_a} {t2+2n} {2*fs_a})
Ixb vdet_s pd_b_a pwl(0 0 {t1} 0 {t1+2n} {fs_b} {t2} {fs_b} {t2+2n} {2*fs_b})
Vaggr aggr_n 0 {aggressor}                       $ which channel is lit, for the post
Raggr aggr_n 0 1meg

.save time v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h)
+ v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd)
+ v(csel_n) v(cselb_n) v(aggr_n)

.tran 2n {t_stop} 0 50n uic

.control
* rig.inc's reltol 1e-5 holds while the supplies come up; from 1.5 us the configuration's 1e-4
* and a truncation-error tolerance of 15 (7 by default), as benches/rig.inc says
stop when time > 1.5u
run
delete all
option reltol=1e-4 trtol=15
resume
set wr_singlescale
set wr_vecnames
wrdata crosstalk.txt v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h) v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd) v(csel_n) v(cselb_n) v(aggr_n)
.endc
.end
