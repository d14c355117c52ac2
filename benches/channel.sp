dhow-ramp channel: one conversion through the sequencer
* ------------------------------------------------------------------------------------------
* channel.sp : whole channel, wake then one conversion
* ------------------------------------------------------------------------------------------
.include ../spice/dhow_ramp.spice
.include seq_drive.inc

.param csel=3
.param cf_nom={0.25p*pow(2, csel)}
.param iph={1.2*cf_nom/10u}         $ full scale in the 10 us ramp
.param vdet_v=1.0
.param t_en=0.5u
.param t_rel=15.75u                 $ reset release for t_en, from the sequencer's counts
.param t_stop=31.2u

* supplies, each through its source resistance
Vavdd avdd_s 0 {vdd}
Ravdd avdd_s avdd 1
Vdvdd dvdd_s 0 {dvdd}
Rdvdd dvdd_s dvdd 1
Vbench bench_s 0 {vdd}

* 1 uA bias through a PMOS mirror on the analog supply
Iref mref 0 1u
Xmref mref mref bench_s bench_s sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* detector bias and photodiode: current source, 2 pF, 1 GOhm
Vdet vdet_s 0 {vdet_v}
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Iph vdet_s pd_a {iph}
Cpd vdet_s pd_a 2p
Rpd vdet_s pd_a 1g
Vmeas pd_a din 0

* clock, enable and reset from the MCU's 1.2 V logic
Vclk clk_s 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
Rclk clk_s clk 100
Ven en_s 0 pwl(0 0 {t_en} 0 {t_en+2n} {dvdd})
Ren en_s en 100
Rrstn dvdd rst_n 10k

* static settings
Vcs0 cs0_s 0 {dvdd*(csel - 2*floor(csel/2))}
Rcs0 cs0_s csel0 1k
Vcs1 cs1_s 0 {dvdd*floor(csel/2)}
Rcs1 cs1_s csel1 1k
Vcsel csel_n 0 {csel}
Rcsel csel_n 0 1meg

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

* sequencer through d_cosim and standard-cell buffers
Xseq clk rst_n en dvdd 0 s_pd s_rst s_drst s_top_r s_in_r s_out_r s_top_e s_in_e s_out_e s_az
+ held0 held1 seq_drive

* the macro, vout into 10 pF
Xdut avdd dvdd 0 din vdet ibias vout csel0 csel1 s_pd s_rst s_drst s_top_r s_in_r s_out_r
+ s_top_e s_in_e s_out_e s_az dhow_ramp
Cload vout 0 10p

.save time v(xdut.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h)
+ v(xdut.top_e_h) v(held0) v(held1) v(csel_n)

.control
tran 1n {t_stop} 0 20n
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(xdut.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(held0) v(held1) v(csel_n)
.endc
.end
