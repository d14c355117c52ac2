* ------------------------------------------------------------
* sh_pair.spice : one channel's sampling capacitors and switches
* ------------------------------------------------------------
.subckt sh_pair avdd vss vin inn vout top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb ok free

* gates with dead time
* Partners that must never conduct together: out_r with out_e, each in_x with its
* out_x, and both out_x with az and the other pair's out switches, which ok reports.
* The complements of in_* and out_* are left unused because each gate makes its own.
Xgir avdd vss in_r  fr_or avdd  avdd  gf_ir gbf_ir g_ir  fr_ir  sh_bbm
Xgie avdd vss in_e  fr_oe avdd  avdd  gf_ie gbf_ie g_ie  fr_ie  sh_bbm
Xgor avdd vss out_r ok    fr_ir fr_oe g_or  gb_or  g_or  fr_or  sh_bbm
Xgoe avdd vss out_e ok    fr_ie fr_or g_oe  gb_oe  g_oe  fr_oe  sh_bbm
Xfr  avdd vss fr_or fr_oe free sh_and2

* slow turn-off of the switches that open during the ramp
* top_r opens at the reset sample and in_r one clock later, both while the CTIA
* integrates, so their charge must leave slowly enough for its loop to follow.
* The top_x pair is driven from top_x alone, so top_rb and top_eb are left unused.
Xsir avdd vss gf_ir gbf_ir g_ir  gb_ir  sh_slew
Xsie avdd vss gf_ie gbf_ie g_ie  gb_ie  sh_slew
Xdtr avdd vss top_r g_tr   gb_tr sh_top_drive
Xdte avdd vss top_e g_te   gb_te sh_top_drive

* sampling capacitors, top plate on inn side
Xcr  tr   pr   cap_cmim w=11.55u l=11.55u                                               $ 0.2 pF, kT/C 144 uV
Xce  te   pe   cap_cmim w=11.55u l=11.55u

* top switches: they set the sampling instant, 20 to 30 ns after top_x falls
Xtrn tr   g_tr  inn  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ small: injection onto Cs
Xtrp tr   gb_tr inn  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xten te   g_te  inn  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xtep te   gb_te inn  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* input switches
Xirn pr   g_ir  vin  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u $ half size: charge onto the CTIA output
Xirp pr   gb_ir vin  avdd sg13_hv_pmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xien pe   g_ie  vin  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xiep pe   gb_ie vin  avdd sg13_hv_pmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u

* flip switches
Xorn pr   g_or  vout vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xorp pr   gb_or vout avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xoen pe   g_oe  vout vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xoep pe   gb_oe vout avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* wiring inside the pair
* inn and vout are the stubs from the pair's switches to its edge; the trunks
* that join both pairs to the amplifier are estimated in sh_hold.
Xw1  inn  vss cparasitic c=5f
Xw2  vout vss cparasitic c=10f
Xw3  tr   vss cparasitic c=5f
Xw4  te   vss cparasitic c=5f
Xw5  pr   vss cparasitic c=15f                                                           $ bottom plate to substrate
Xw6  pe   vss cparasitic c=15f
.ends sh_pair
