* ------------------------------------------------------------
* sh_tran.sp : sample-and-hold sample and read transient
* ------------------------------------------------------------

* Samples 2.6 V on Cs_r and 1.4 V on Cs_e from a CTIA-like source, then reads
* both with one switch change per 100 ns clock. Between the reads az is on for
* 10 clocks: it returns inn to the charge it had before the first read, so
* both reads carry the same injection and it cancels in the difference. Prints
* each read level 1 us after its top switch closes, its drift over the next
* 1 us, the difference against the sampled vin difference, and the top-plate
* extremes.
.include spice/sh.spice
.include spice/sh_amp.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------
* timing (s)
* ------------------------------------------------------------
.param t_edge=2n
.param t_sr=3u    t_ir=3.1u  t_step=3.2u
.param t_se=6.5u  t_ie=6.6u
.param t_az=6.8u  t_or=6.9u  t_tr=7u
.param t_tro=9u   t_oro=9.1u t_az2=9.2u t_az2o=10.2u t_oe=10.3u t_te=10.4u
.param t_oeo=12.4u t_azo=12.5u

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
Xbias  avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm bias_gen

* CTIA output stand-in
Vsrc   src 0 pwl(0 2.6 {t_step} 2.6 {t_step+100n} 1.4)
Rsrc   src vin 300k
Csrc   vin 0 0.5p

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
* on to t1, off to t2, on again
.subckt drv_gap y yb t1=1 t2=2
Vy  y0  0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd})
Vyb yb0 0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0)
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_gap
* off t1 to t2 and t3 to t4
.subckt drv_gap2 y yb t1=1 t2=2 t3=3 t4=4
Vy  y0  0 pwl(0 {vdd} {t1} {vdd} {t1+t_edge} 0 {t2} 0 {t2+t_edge} {vdd} {t3} {vdd} {t3+t_edge} 0 {t4} 0 {t4+t_edge} {vdd})
Vyb yb0 0 pwl(0 0 {t1} 0 {t1+t_edge} {vdd} {t2} {vdd} {t2+t_edge} 0 {t3} 0 {t3+t_edge} {vdd} {t4} {vdd} {t4+t_edge} 0)
Ry  y0  y  1k
Ryb yb0 yb 1k
.ends drv_gap2

Xdtr top_r top_rb drv_gap2 t1={t_sr} t2={t_tr} t3={t_tro} t4=1
Xdir in_r  in_rb  drv_off t1={t_ir}
Xdor out_r out_rb drv_on  t1={t_or} t2={t_oro}
Xdte top_e top_eb drv_gap t1={t_se} t2={t_te}
Xdie in_e  in_eb  drv_off t1={t_ie}
Xdoe out_e out_eb drv_on  t1={t_oe} t2={t_oeo}
Xdaz az    azb    drv_gap2 t1={t_az} t2={t_az2} t3={t_az2o} t4={t_azo}

* ------------------------------------------------------------
* sample-and-hold, 10 pF load
* ------------------------------------------------------------
Xsh avdd 0 vin vcm vout vbsh pd pdb top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb az azb sh
Cload vout 0 10p

.save v(vin) v(vout) v(vcm) v(xsh.xnet.tr) v(xsh.xnet.te) v(xsh.inn) i(vsup)

.control
tran 1n 12.6u
meas tran vin_r  find v(vin)  at=3u
meas tran vin_e  find v(vin)  at=6.5u
meas tran vr1    find v(vout) at=8u
meas tran vr2    find v(vout) at=8.99u
meas tran ve1    find v(vout) at=11.4u
meas tran ve2    find v(vout) at=12.39u
meas tran tr_max max v(xsh.xnet.tr) from=0.5u to=12.6u
meas tran tr_min min v(xsh.xnet.tr) from=0.5u to=12.6u
meas tran te_max max v(xsh.xnet.te) from=0.5u to=12.6u
meas tran te_min min v(xsh.xnet.te) from=0.5u to=12.6u
meas tran i_avg  avg i(vsup) from=1u to=2.9u
let diff_v   = vr1 - ve1
let sample_v = vin_r - vin_e
let err_pct  = 100*(diff_v - sample_v)/1.2
let drift_r  = 1e3*(vr2 - vr1)
let drift_e  = 1e3*(ve2 - ve1)
let i_ua     = -1e6*i_avg
echo "vin_r_v = $&vin_r"
echo "vin_e_v = $&vin_e"
echo "vout_r_v = $&vr1"
echo "vout_e_v = $&ve1"
echo "diff_v = $&diff_v"
echo "diff_err_pct = $&err_pct"
echo "drift_r_mv = $&drift_r"
echo "drift_e_mv = $&drift_e"
echo "top_r_max_v = $&tr_max"
echo "top_r_min_v = $&tr_min"
echo "top_e_max_v = $&te_max"
echo "top_e_min_v = $&te_min"
echo "i_avdd_ua = $&i_ua"
wrdata sh_tran.txt v(vout) v(xsh.xnet.tr) v(xsh.xnet.te) v(xsh.inn) v(vcm)
.endc
.end
