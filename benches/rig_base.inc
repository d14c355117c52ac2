* ------------------------------------------------------------------------------------------
* rig_base.inc : channel bench surroundings: supplies, detectors, static settings
* ------------------------------------------------------------------------------------------
* Included by the rigs that add the sequencer and the macro: rig.inc (the sequencer replayed) and
* rig_cosim.inc (the sequencer cosimulated). Decks set csel, vdet_v, t_en and the supply ramps,
* and read the nodes named here. A core supply present from the start (dvdd_from = 1) comes up in
* the first 100 ns, before avdd.
.include ../spice/dhow_ramp.spice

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

* channel B: its own setting (csel_b, csel's by default) and photocurrent (full scale by default,
* so a lit detector B also stands by in single mode); dual is the mode pin, static from the start
.param csel_b={csel}
.param cf_nom_b={0.25p*pow(2, csel_b)}
.param iph_b={1.2*cf_nom_b/t_ramp}
.param dual=0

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

* channel B's photodiode, the same on the same detector bias
Iph_b vdet_s pd_b_a pwl(0 0 {t_avdd} {iph_b})
Cpd_b vdet_s pd_b_a {cdet}
Rpd_b vdet_s pd_b_a 1g
Vmeas_b pd_b_a din_b 0

* enable and reset from the MCU's 1.2 V logic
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
Vcb0 cb0_s 0 pwl(0 0 100n {dvdd*(csel_b - 2*floor(csel_b/2))})
Rcb0 cb0_s csel_b0 1k
Vcb1 cb1_s 0 pwl(0 0 100n {dvdd*floor(csel_b/2)})
Rcb1 cb1_s csel_b1 1k
Vcselb cselb_n 0 {csel_b}
Rcselb cselb_n 0 1meg

* the mode pin, static like csel; dual_n is the bench-only marker
Vdual dual_s 0 pwl(0 0 100n {dvdd*dual})
Rdual dual_s dual 1k
Vdualn dual_n 0 {dual}
Rdualn dual_n 0 1meg

* integration-time setting, static like csel; tint_n is the bench-only marker
.param tint=0
.param t_ramp={0.1u*(3 + 97*pow(2, tint))}   $ reset release to end sample, dhow_seq's count
.param t_conv={t_ramp + (dual > 0 ? 13.4u : 6.6u)}   $ one conversion: 66 clocks after the end sample, 134 in dual mode
Vti0 ti0_s 0 pwl(0 0 100n {dvdd*(tint - 2*floor(tint/2))})
Rti0 ti0_s tint0 1k
Vti1 ti1_s 0 pwl(0 0 100n {dvdd*floor(tint/2)})
Rti1 ti1_s tint1 1k
Vtint tint_n 0 {tint}
Rtint tint_n 0 1meg
