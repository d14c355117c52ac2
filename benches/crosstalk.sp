dhow-ramp crosstalk: each channel's read with the other dark, at full scale and over-ranged
* ------------------------------------------------------------------------------------------
* crosstalk.sp : six dual conversions with stepped photocurrents, the sequencer replayed
* ------------------------------------------------------------------------------------------
* Photocurrents in units of each channel's full scale, (A, B) per conversion, numbered from 0:
*   0 (0, 0)   first after the wake; gives the drift against 3
*   1 (1, 0)   B's read with A at full scale
*   2 (2, 0)   B's read with A over-ranged: out_A reaches the load stack's floor before the end
*              sample, A's load leaves saturation (design review B1)
*   3 (0, 0)   both dark: the reference of every comparison
*   4 (0, 1)   A's read with B at full scale
*   5 (0, 2)   A's read with B over-ranged
* Each step falls 10 clocks after an end sample, while both CTIAs are in reset and their detector
* resets carry the current, so every ramp sees a steady current. The sequencer's outputs are
* replayed from build/rtl/replay/dual_t0.inc (rig.inc's stimulus 2; make rtl,
* rtl/dhow_seq_record.sv, en at 2 us, dual throughout), so this deck's en, dual and tint must stay
* as the recording has them.
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param dual=1 stimulus=2                         $ after rig.inc: the last .param holds
.param iph=0 iph_b=0                             $ rig.inc's own sources carry nothing here
.param t_rel={t_en + 0.25u + t_wake}             $ first reset release
.param t_per=23.4u                               $ a dual conversion at tint 0
.param t_stop={t_rel + 6*t_per + 0.35u}
.param fs_a={1.2*cf_nom/t_ramp} fs_b={1.2*cf_nom_b/t_ramp}
.param t1={t_rel + 11u} t2={t1 + t_per} t3={t2 + t_per} t4={t3 + t_per} t5={t4 + t_per}

* stepped photocurrents: conversion k's current from t_k on, 2 ns steps while both cores are in reset
Ixa vdet_s pd_a pwl(0 0 {t1} 0 {t1+2n} {fs_a} {t2} {fs_a} {t2+2n} {2*fs_a} {t3} {2*fs_a} {t3+2n} 0)
Ixb vdet_s pd_b_a pwl(0 0 {t4} 0 {t4+2n} {fs_b} {t5} {fs_b} {t5+2n} {2*fs_b})

.save time v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h)
+ v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd)
+ v(csel_n) v(cselb_n)

.tran 2n {t_stop} 0 20n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata crosstalk.txt v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h) v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd) v(csel_n) v(cselb_n)
.endc
.end
