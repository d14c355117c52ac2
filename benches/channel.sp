dhow-ramp channel: one conversion through the sequencer
* ------------------------------------------------------------------------------------------
* channel.sp : whole channel, wake then one conversion
* ------------------------------------------------------------------------------------------
.param csel=3
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param t_rel={t_en + 0.25u + t_wake}   $ reset release: en, two synchroniser edges, the wake
.param t_stop={t_rel + t_conv + 0.35u} $ one conversion and the next release

* short steps after release: a bench-only source with corners every 2 ns
Vstep step_n 0 pwl(0 0 {t_rel-10n} 0 {t_rel-8n} 1m {t_rel-6n} 0 {t_rel-4n} 1m {t_rel-2n} 0
+ {t_rel} 1m {t_rel+2n} 0 {t_rel+4n} 1m {t_rel+6n} 0 {t_rel+8n} 1m {t_rel+10n} 0 {t_rel+12n} 1m
+ {t_rel+14n} 0 {t_rel+16n} 1m {t_rel+18n} 0 {t_rel+20n} 1m {t_rel+22n} 0 {t_rel+24n} 1m
+ {t_rel+26n} 0 {t_rel+28n} 1m {t_rel+30n} 0 {t_rel+32n} 1m {t_rel+34n} 0 {t_rel+36n} 1m
+ {t_rel+38n} 0 {t_rel+40n} 1m {t_rel+42n} 0 {t_rel+44n} 1m {t_rel+46n} 0 {t_rel+48n} 1m
+ {t_rel+50n} 0 {t_rel+52n} 1m {t_rel+54n} 0 {t_rel+56n} 1m {t_rel+58n} 0 {t_rel+60n} 1m
+ {t_rel+62n} 0 {t_rel+64n} 1m {t_rel+66n} 0 {t_rel+68n} 1m {t_rel+70n} 0 {t_rel+72n} 1m
+ {t_rel+74n} 0 {t_rel+76n} 1m {t_rel+78n} 0 {t_rel+80n} 1m {t_rel+82n} 0 {t_rel+84n} 1m
+ {t_rel+86n} 0 {t_rel+88n} 1m {t_rel+90n} 0 {t_rel+92n} 1m {t_rel+94n} 0 {t_rel+96n} 1m
+ {t_rel+98n} 0 {t_rel+100n} 1m {t_rel+102n} 0 {t_rel+104n} 1m {t_rel+106n} 0 {t_rel+108n} 1m
+ {t_rel+110n} 0 {t_rel+112n} 1m {t_rel+114n} 0 {t_rel+116n} 1m {t_rel+118n} 0 {t_rel+120n} 1m
+ {t_rel+122n} 0 {t_rel+124n} 1m {t_rel+126n} 0 {t_rel+128n} 1m {t_rel+130n} 0 {t_rel+132n} 1m
+ {t_rel+134n} 0 {t_rel+136n} 1m {t_rel+138n} 0 {t_rel+140n} 1m {t_rel+142n} 0 {t_rel+144n} 1m
+ {t_rel+146n} 0 {t_rel+148n} 1m {t_rel+150n} 0 {t_rel+152n} 1m {t_rel+154n} 0 {t_rel+156n} 1m
+ {t_rel+158n} 0 {t_rel+160n} 1m {t_rel+162n} 0 {t_rel+164n} 1m {t_rel+166n} 0 {t_rel+168n} 1m
+ {t_rel+170n} 0 {t_rel+172n} 1m {t_rel+174n} 0 {t_rel+176n} 1m {t_rel+178n} 0 {t_rel+180n} 1m
+ {t_rel+182n} 0 {t_rel+184n} 1m {t_rel+186n} 0 {t_rel+188n} 1m {t_rel+190n} 0 {t_rel+192n} 1m
+ {t_rel+194n} 0 {t_rel+196n} 1m {t_rel+198n} 0 {t_rel+200n} 1m {t_rel+202n} 0)
Rstep step_n 0 1meg

.save time v(xdut.xcore.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h)
+ v(xdut.top_e_h) v(held0) v(held1) v(csel_n) v(tint_n) v(xdut.pd_h) v(xdut.xcore.xhold.g_az)
+ v(xdut.xcore.xsh_a.g_or) v(xdut.xcore.xsh_a.g_oe) v(xdut.xcore.xsh_a.g_ir) v(xdut.xcore.xsh_a.g_ie)
+ v(xdut.xcore.xsh_a.tr) v(xdut.xcore.xsh_a.te)

.tran 1n {t_stop} 0 50n uic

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
wrdata channel.txt v(xdut.xcore.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(held0) v(held1) v(csel_n) v(tint_n) v(xdut.pd_h) v(xdut.xcore.xhold.g_az) v(xdut.xcore.xsh_a.g_or) v(xdut.xcore.xsh_a.g_oe) v(xdut.xcore.xsh_a.g_ir) v(xdut.xcore.xsh_a.g_ie) v(xdut.xcore.xsh_a.tr) v(xdut.xcore.xsh_a.te)
.endc
.end
