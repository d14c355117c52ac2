* ------------------------------------------------------------
* sh_tran.sp : sample-and-hold sample and read transient
* ------------------------------------------------------------

* Two pairs on one hold amplifier, as in dual mode. Pair a samples 2.6 V on
* Cs_r and 1.4 V on Cs_e from a CTIA-like source, pair b 2.4 V and 1.8 V from
* its own, on the same edges; then the four levels are read in turn (a reset,
* a end, b reset, b end) with one switch change per 100 ns clock. Between the
* reads az is on for 10 clocks: it returns inn to the charge it had before the
* first read, so every read carries the same injection and it cancels in each
* difference. Prints each read level 1 us after its top switch closes, its
* drift over the next 1 us, each pair's difference against its sampled vin
* difference, and the top-plate extremes.
* Cross-pair case: out_r of pair b is commanded for 4 clocks inside pair a's
* reset read; the interlock must hold its gate off (cross_gate_max_v) and pair
* a's read must not move (drift_r_mv).
.include spice/sh_pair.spice
.include spice/sh_hold.spice
.include spice/sh_gates.spice
.include spice/sh_amp.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------
* timing (s)
* ------------------------------------------------------------
.param t_edge=2n
.param t_sr=3u    t_ir=3.1u  t_step=3.2u
.param t_se=6.5u  t_ie=6.6u
.param t_az=6.8u  t_or=6.9u  t_tr=7u
.param t_xb=8.2u   t_xbo=8.6u
.param t_tro=9u   t_oro=9.1u t_az2=9.2u t_az2o=10.2u t_oe=10.3u t_te=10.4u
.param t_teo=12.4u t_oeo=12.5u t_az3=12.6u t_az3o=13.6u t_orb=13.7u t_trb=13.8u
.param t_trbo=15.8u t_orbo=15.9u t_az4=16u t_az4o=17u t_oeb=17.1u t_teb=17.2u
.param t_tebo=19.2u t_oebo=19.3u t_az5=19.4u

* ------------------------------------------------------------
* supply, bias, input
* ------------------------------------------------------------
Vsup   sup 0 {vdd}
Rsup   sup avdd 1
Vhi    hi 0 {vdd}
Rpd    0 pd 1k
Rpdb   hi pdb 1k

* 1 uA through a PMOS mirror on the analog supply
Iref   mref 0 1u
Xmref  mref mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout  ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbias  avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd 0 vcp_b vcn_b vbn_b bias_gen

* CTIA output stand-ins
Vsrc   src 0 pwl(0 2.6 {t_step} 2.6 {t_step+100n} 1.4)
Rsrc   src vin 300k
Csrc   vin 0 0.5p
Vsrcb  srcb 0 pwl(0 2.4 {t_step} 2.4 {t_step+100n} 1.8)
Rsrcb  srcb vin_b 300k
Csrcb  vin_b 0 0.5p

* ------------------------------------------------------------
* switch gates at avdd levels
* ------------------------------------------------------------
* on from 0 to t1
.subckt drv_off y yb t1=1
Vy  y0  0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0)
Vyb yb0 0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd})
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_off
* on from t1 to t2
.subckt drv_on y yb t1=1 t2=2
Vy  y0  0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0)
Vyb yb0 0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd})
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_on
* off t1 to t2 and t3 to t4
.subckt drv_gap2 y yb t1=1 t2=2 t3=3 t4=4
Vy  y0  0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd} {t3} {vdd} {t3+t_edge} 0 {t4} 0 {t4+t_edge} {vdd})
Vyb yb0 0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0 {t3} 0 {t3+t_edge} {vdd} {t4} {vdd} {t4+t_edge} 0)
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_gap2
* on t1 to t2 and t3 to t4
.subckt drv_on2 y yb t1=1 t2=2 t3=3 t4=4
Vy  y0  0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0 {t3} 0 {t3+t_edge} {vdd} {t4} {vdd} {t4+t_edge} 0)
Vyb yb0 0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd} {t3} {vdd} {t3+t_edge} 0 {t4} 0 {t4+t_edge} {vdd})
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_on2
* off t1 to t2, t3 to t4, t5 to t6 and t7 to t8
.subckt drv_gap4 y yb t1=1 t2=2 t3=3 t4=4 t5=5 t6=6 t7=7 t8=8
Vy  y0  0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd} {t3} {vdd} {t3+t_edge} 0 {t4} 0 {t4+t_edge} {vdd}
+ {t5} {vdd} {t5+t_edge} 0 {t6} 0 {t6+t_edge} {vdd} {t7} {vdd} {t7+t_edge} 0 {t8} 0 {t8+t_edge} {vdd})
Vyb yb0 0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0 {t3} 0 {t3+t_edge} {vdd} {t4} {vdd} {t4+t_edge} 0
+ {t5} 0 {t5+t_edge} {vdd} {t6} {vdd} {t6+t_edge} 0 {t7} 0 {t7+t_edge} {vdd} {t8} {vdd} {t8+t_edge} 0)
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_gap4

* pair a
Xdtr top_r top_rb drv_gap2 t1={t_sr} t2={t_tr} t3={t_tro} t4=1
Xdir in_r  in_rb  drv_off t1={t_ir}
Xdor out_r out_rb drv_on  t1={t_or} t2={t_oro}
Xdte top_e top_eb drv_gap2 t1={t_se} t2={t_te} t3={t_teo} t4=1
Xdie in_e  in_eb  drv_off t1={t_ie}
Xdoe out_e out_eb drv_on  t1={t_oe} t2={t_oeo}

* pair b, out_r also commanded inside pair a's reset read
Xdtrb top_r_b top_rb_b drv_gap2 t1={t_sr} t2={t_trb} t3={t_trbo} t4=1
Xdirb in_r_b  in_rb_b  drv_off t1={t_ir}
Xdorb out_r_b out_rb_b drv_on2 t1={t_xb} t2={t_xbo} t3={t_orb} t4={t_orbo}
Xdteb top_e_b top_eb_b drv_gap2 t1={t_se} t2={t_teb} t3={t_tebo} t4=1
Xdieb in_e_b  in_eb_b  drv_off t1={t_ie}
Xdoeb out_e_b out_eb_b drv_on  t1={t_oeb} t2={t_oebo}

* unity gain between the reads
Xdaz az    azb    drv_gap4 t1={t_az} t2={t_az2} t3={t_az2o} t4={t_az3} t5={t_az3o} t6={t_az4} t7={t_az4o}
+ t8={t_az5}

* ------------------------------------------------------------
* hold stage and both pairs, 10 pF load
* ------------------------------------------------------------
* hold is pair a's in_e command, as in the macro.
Xhold avdd 0 vcm inn vo vo vout vbsh pd pdb az azb in_e in_eb free_a free_b ok_a ok_b sh_hold
Xsh_a avdd 0 vin   inn vo top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb ok_a free_a sh_pair
Xsh_b avdd 0 vin_b inn vo top_r_b top_rb_b in_r_b in_rb_b out_r_b out_rb_b top_e_b top_eb_b
+ in_e_b in_eb_b out_e_b out_eb_b ok_b free_b sh_pair
Cload vout 0 10p

.save v(vin) v(vin_b) v(vout) v(vcm) v(inn) v(xsh_a.tr) v(xsh_a.te) v(xsh_b.tr) v(xsh_b.te)
+ v(xsh_b.g_or) v(out_r_b) i(vsup)

.control
tran 1n 19.5u
meas tran vin_r  find v(vin)   at=3u
meas tran vin_e  find v(vin)   at=6.5u
meas tran vbin_r find v(vin_b) at=3u
meas tran vbin_e find v(vin_b) at=6.5u
meas tran vr1    find v(vout)  at=8u
meas tran vr2    find v(vout)  at=8.99u
meas tran ve1    find v(vout)  at=11.4u
meas tran ve2    find v(vout)  at=12.39u
meas tran vbr1   find v(vout)  at=14.8u
meas tran vbr2   find v(vout)  at=15.79u
meas tran vbe1   find v(vout)  at=18.2u
meas tran vbe2   find v(vout)  at=19.19u
meas tran xcmd   max v(out_r_b)     from=8.2u to=8.6u
meas tran xgate  max v(xsh_b.g_or)  from=8.2u to=8.8u
meas tran tr_max max v(xsh_a.tr) from=0.5u to=19.5u
meas tran tr_min min v(xsh_a.tr) from=0.5u to=19.5u
meas tran te_max max v(xsh_a.te) from=0.5u to=19.5u
meas tran te_min min v(xsh_a.te) from=0.5u to=19.5u
meas tran trb_max max v(xsh_b.tr) from=0.5u to=19.5u
meas tran trb_min min v(xsh_b.tr) from=0.5u to=19.5u
meas tran teb_max max v(xsh_b.te) from=0.5u to=19.5u
meas tran teb_min min v(xsh_b.te) from=0.5u to=19.5u
meas tran i_avg  avg i(vsup) from=1u to=2.9u
let diff_v    = vr1 - ve1
let sample_v  = vin_r - vin_e
let err_pct   = 100*(diff_v - sample_v)/1.2
let diff_b_v  = vbr1 - vbe1
let sample_b  = vbin_r - vbin_e
let err_b_pct = 100*(diff_b_v - sample_b)/1.2
let drift_r   = 1e3*(vr2 - vr1)
let drift_e   = 1e3*(ve2 - ve1)
let drift_rb  = 1e3*(vbr2 - vbr1)
let drift_eb  = 1e3*(vbe2 - vbe1)
let i_ua      = -1e6*i_avg
echo "vin_r_v = $&vin_r"
echo "vin_e_v = $&vin_e"
echo "vout_r_v = $&vr1"
echo "vout_e_v = $&ve1"
echo "diff_v = $&diff_v"
echo "diff_err_pct = $&err_pct"
echo "drift_r_mv = $&drift_r"
echo "drift_e_mv = $&drift_e"
echo "vin_rb_v = $&vbin_r"
echo "vin_eb_v = $&vbin_e"
echo "vout_rb_v = $&vbr1"
echo "vout_eb_v = $&vbe1"
echo "diff_b_v = $&diff_b_v"
echo "diff_b_err_pct = $&err_b_pct"
echo "drift_rb_mv = $&drift_rb"
echo "drift_eb_mv = $&drift_eb"
echo "cross_cmd_v = $&xcmd"
echo "cross_gate_max_v = $&xgate"
echo "top_r_max_v = $&tr_max"
echo "top_r_min_v = $&tr_min"
echo "top_e_max_v = $&te_max"
echo "top_e_min_v = $&te_min"
echo "top_rb_max_v = $&trb_max"
echo "top_rb_min_v = $&trb_min"
echo "top_eb_max_v = $&teb_max"
echo "top_eb_min_v = $&teb_min"
echo "i_avdd_ua = $&i_ua"
wrdata sh_tran.txt v(vout) v(xsh_a.tr) v(xsh_a.te) v(xsh_b.tr) v(xsh_b.te) v(inn) v(vcm) v(xsh_b.g_or)
.endc
.end
