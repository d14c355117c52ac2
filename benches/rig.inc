* ------------------------------------------------------------------------------------------
* rig.inc : channel bench surroundings: supplies, detector, MCU
* ------------------------------------------------------------------------------------------
* Decks that include it set csel, vdet_v, t_en and the supply ramps, and read the nodes named here.
* A core supply present from the start (dvdd_from = 1) comes up in the first 100 ns, before avdd.
.include ../spice/dhow_ramp.spice
.include seq_drive.inc

* Start: every source that feeds the circuit is at 0 V or 0 A at t = 0 (the csel markers are
* bench-only), so the unpowered circuit with every node at 0 V is its operating point, and the
* decks start from it (tran ... uic). ngspice's own search can't solve it: at zero bias the nodes
* between off switches have no conductance. The latches start from 0 V and power up with the
* supplies, dvdd_ok holding every shifter at its safe level until dvdd is up.

* KLU: the channel's matrix (3,600 equations) factors 25 times faster than with the default
* solver, and these decks run no .noise, which KLU would break.
.options klu

* the sequencer's wake count (dhow_seq's WAKE); wake_sweep picks another build for the wake sweep
.param wake_clocks=80
.param wake_sweep=0
.param t_wake={0.1u*(wake_sweep > 0 ? wake_sweep : wake_clocks)}

.param cf_nom={0.25p*pow(2, csel)}
.param iph={1.2*cf_nom/t_ramp}      $ full scale at the end sample

* supplies, each through its source resistance
Vavdd avdd_s 0 pwl(0 {avdd_from} {t_avdd} {vdd})
Ravdd avdd_s avdd 1
Vdvdd dvdd_s 0 pwl(0 0 100n {dvdd*dvdd_from} {t_dvdd} {dvdd*dvdd_from} {t_dvdd+10u} {dvdd*dvdd_to})
Rdvdd dvdd_s dvdd 1
Vbench bench_s 0 pwl(0 {avdd_from} {t_avdd} {vdd})

* 1 uA bias through a PMOS mirror on the analog supply
Iref mref 0 pwl(0 0 {t_avdd} 1u)
Xmref mref mref bench_s bench_s sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* detector bias and photodiode: current source, 2 pF, 1 GOhm
Vdet vdet_s 0 pwl(0 {vdet_v*avdd_from/vdd} {t_avdd} {vdet_v})    $ comes up with the analog supply
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Iph vdet_s pd_a pwl(0 0 {t_avdd} {iph})
.param cdet=2p                      $ photodiode capacitance; the detector record sweeps it
Cpd vdet_s pd_a {cdet}
Rpd vdet_s pd_a 1g
Vmeas pd_a din 0

* clock, enable and reset from the MCU's 1.2 V logic
Vclk clk_s 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
Rclk clk_s clk 100
Ven en_s 0 pwl(0 0 {t_en} 0 {t_en+2n} {dvdd})
Ren en_s en 100
Rrstn dvdd rst_n 10k

* static settings
Vcs0 cs0_s 0 pwl(0 0 100n {dvdd*(csel - 2*floor(csel/2))})
Rcs0 cs0_s csel0 1k
Vcs1 cs1_s 0 pwl(0 0 100n {dvdd*floor(csel/2)})
Rcs1 cs1_s csel1 1k
Vcsel csel_n 0 {csel}
Rcsel csel_n 0 1meg

* integration-time setting, static like csel; tint_n is the bench-only marker
.param tint=0
.param t_ramp={0.1u*(3 + 97*pow(2, tint))}   $ reset release to end sample, dhow_seq's count
.param t_conv={t_ramp + 6.6u}                $ one conversion: 66 clocks after the end sample
Vti0 ti0_s 0 pwl(0 0 100n {dvdd*(tint - 2*floor(tint/2))})
Rti0 ti0_s tint0 1k
Vti1 ti1_s 0 pwl(0 0 100n {dvdd*floor(tint/2)})
Rti1 ti1_s tint1 1k
Vtint tint_n 0 {tint}
Rtint tint_n 0 1meg

* sequencer through d_cosim and standard-cell buffers
Xseq clk rst_n en tint1 tint0 dvdd 0 s_pd s_rst s_drst s_top_r s_in_r s_out_r s_top_e s_in_e s_out_e s_az
+ held0 held1 seq_drive

* the macro, vout into 10 pF
Xdut avdd dvdd 0 din vdet ibias vout csel0 csel1 s_pd s_rst s_drst s_top_r s_in_r s_out_r
+ s_top_e s_in_e s_out_e s_az dhow_ramp
Cload vout 0 10p

