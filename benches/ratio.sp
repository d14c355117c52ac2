dhow-ramp slope ratio: 0.25 pF against 2 pF, two CTIA cores side by side
* ------------------------------------------------------------------------------------------
* ratio.sp : slope per unit current, csel 0 over csel 3
* ------------------------------------------------------------------------------------------
* Each core has the macro's own bias generator, reset and csel drivers and out load; the hold
* amplifier and the sequencer play no part in the slope and are left out.
.include ../spice/dhow_ramp.spice

.param t_avdd=1u                     $ analog supply ramp
.param t_rel=8u                      $ rst and drst released: 5 us still reads 0.03% high at ss_cold
.param t_end={t_rel+10u}             $ end of the window, the end sample's place in the channel
.param t_stop={t_end+50n}
.param edge=0.5n                     $ core-logic edges, as the sequencer's buffers give them
.param vdet_v=1.0
.param iph_small={1.2*0.25p/10u}     $ full scale: 1.2 V on 0.25 pF in 10 us, 30 nA
.param iph_large={1.2*2p/10u}        $ 1.2 V on 2 pF in 10 us, 240 nA

* Start: every source that feeds the circuit is at 0 V or 0 A at t = 0, so the unpowered circuit
* with every node at 0 V is its operating point, and the run starts from it (tran ... uic). The
* core supply and the 1.2 V inputs come up in the first 100 ns, so each shifter's input leg is
* driven before avdd rises and its latch powers up in its commanded state. avdd, the detector
* bias, the 1 uA and the photocurrents ramp up over t_avdd, with pd low and the cores in reset.

* ------------------------------------------------------------------------------------------
* one core as the macro drives and loads it
* ------------------------------------------------------------------------------------------
* safe is held low: dvdd_ok has released it, as once the core supply is up. bias_gen's power-down
* is driven low at avdd levels. out carries the S/H's two tracking capacitors, bottom plates on
* out and top plates on the held virtual ground, with their bottom-plate strays.
.subckt ratio_core avdd dvdd vss din vdet ibias pd pdb rst drst csel0 csel1 hold out

Xrst  dvdd avdd vss rst  vss rst_h  rst_hb  dhow_safe_on
Xdrst dvdd avdd vss drst vss drst_h drst_hb dhow_safe_on
Xcs0  dvdd avdd vss csel0 vss c0_h c0_hb lvlshift
Xcs1  dvdd avdd vss csel1 vss c1_h c1_hb lvlshift

* csel decode, one-hot
Xdec0 avdd vss c1_h  c0_h  sel0 dhow_nor2
Xdec1 avdd vss c1_h  c0_hb sel1 dhow_nor2
Xdec2 avdd vss c1_hb c0_h  sel2 dhow_nor2
Xdec3 avdd vss c1_hb c0_hb sel3 dhow_nor2
Xsb0 avdd vss sel0 sel0b dhow_inv
Xsb1 avdd vss sel1 sel1b dhow_inv
Xsb2 avdd vss sel2 sel2b dhow_inv
Xsb3 avdd vss sel3 sel3b dhow_inv

Xbias avdd vss ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd vss vcp_b vcn_b vbn_b bias_gen
Xctia avdd vss din vdet g out out vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst_h rst_hb drst_h drst_hb ctia_core

* S/H tracking capacitors, 0.2 pF each
Xcs_r hold out cap_cmim w=11.55u l=11.55u
Xcs_e hold out cap_cmim w=11.55u l=11.55u

* wire loads, as in dhow_ramp and sh_net
Xw_rst  rst_h vss cparasitic c=30f
Xw_drst drst_h vss cparasitic c=30f
Xw_pd   pd    vss cparasitic c=40f
Xw_vbn  vbn   vss cparasitic c=20f
Xw_vbsh vbsh  vss cparasitic c=20f
Xw_vcm  vcm   vss cparasitic c=20f
Xw_pr   out   vss cparasitic c=15f
Xw_pe   out   vss cparasitic c=15f
.ends ratio_core

* ------------------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------------------
* supplies, each through its source resistance
Vavdd avdd_s 0 pwl(0 0 {t_avdd} {vdd})
Ravdd avdd_s avdd 1
Vdvdd dvdd_s 0 pwl(0 0 100n {dvdd})
Rdvdd dvdd_s dvdd 1

* 1 uA to each core through a PMOS mirror on the analog supply
Iref mref 0 pwl(0 0 {t_avdd} 1u)
Xmref mref  mref avdd_s avdd_s sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout3 ibias3 mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* bias_gen enabled at avdd levels
Rpwd  pd 0 1k
Rpwdb avdd pdb 1k

* detector bias, and a photodiode on each core: current source, 2 pF, 1 GOhm
Vdet vdet_s 0 pwl(0 0 {t_avdd} {vdet_v})
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Iph vdet_s pd_a pwl(0 0 {t_avdd} {iph_small})
Cpd vdet_s pd_a 2p
Rpd vdet_s pd_a 1g
Vmeas pd_a din 0
Iph3 vdet_s pd3_a pwl(0 0 {t_avdd} {iph_large})
Cpd3 vdet_s pd3_a 2p
Rpd3 vdet_s pd3_a 1g
Vmeas3 pd3_a din3 0

* reset and detector reset from the core logic: on, released at t_rel
Vrst rst_s 0 pwl(0 0 100n {dvdd} {t_rel} {dvdd} {t_rel+edge} 0)
Rrst rst_s rst 100
Vdrst drst_s 0 pwl(0 0 100n {dvdd} {t_rel} {dvdd} {t_rel+edge} 0)
Rdrst drst_s drst 100

* static settings, csel 0 and csel 3, and their bench-only markers
Vlow low_s 0 0
Rcs00 low_s csel00 1k
Rcs01 low_s csel01 1k
Vhigh high_s 0 pwl(0 0 100n {dvdd})
Rcs30 high_s csel30 1k
Rcs31 high_s csel31 1k
Vcsel csel_n 0 0
Rcsel csel_n 0 1meg
Vcsel3 csel3_n 0 3
Rcsel3 csel3_n 0 1meg

* end of the window, a bench-only marker
Vend end_n 0 pwl(0 0 {t_end} 0 {t_end+1n} 1)
Rend end_n 0 1meg

* the S/H's virtual ground, held at mid-supply as its amplifier holds it in tracking
Vhold hold 0 pwl(0 0 {t_avdd} {vdd/2})

Xsmall avdd dvdd 0 din  vdet ibias  pd pdb rst drst csel00 csel01 hold out  ratio_core
Xlarge avdd dvdd 0 din3 vdet ibias3 pd pdb rst drst csel30 csel31 hold out3 ratio_core

.save time v(out) i(vmeas) v(xsmall.rst_h) v(csel_n) v(out3) i(vmeas3) v(xlarge.rst_h) v(csel3_n) v(end_n)
.tran 2n {t_stop} 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata ratio_small.txt v(out) i(vmeas) v(xsmall.rst_h) v(end_n) v(csel_n)
wrdata ratio_large.txt v(out3) i(vmeas3) v(xlarge.rst_h) v(end_n) v(csel3_n)
.endc
.end
