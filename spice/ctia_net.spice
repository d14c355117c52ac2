* ------------------------------------------------------------
* ctia_net.spice : CTIA feedback bank, reset switches and Cdec
* ------------------------------------------------------------
.subckt ctia_net avdd vss din vdet g fb sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b rst rstb drst drstb

* ---- feedback capacitors, 15 units of 0.25 pF ----
* Each Cf has a switch on both plates, sized with its capacitance: 1.2 kOhm in all for Cf3 at
* ss_cold, the same RC for the others. An unselected Cf has both plates grounded, so it adds no
* stray capacitance from fb to din. Top plates face fb, bottom plates face din.

* Cf0: 0.25 pF
Xcf0_0  cft0 cfb0 cap_cmim w=12.91u l=12.91u
Xsft0_n fb   sel0  cft0 vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsft0_p fb   sel0b cft0 avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsfb0_n din  sel0  cfb0 vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ carries din at 0.8 to 1.4 V
Xsfb0_p din  sel0b cfb0 avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ half the NMOS
Xgft0   cft0 sel0b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate
Xgfb0   cfb0 sel0b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate

* Cf1: 0.5 pF
Xcf1_0  cft1 cfb1 cap_cmim w=12.91u l=12.91u
Xcf1_1  cft1 cfb1 cap_cmim w=12.91u l=12.91u
Xsft1_n fb   sel1  cft1 vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsft1_p fb   sel1b cft1 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsfb1_n din  sel1  cfb1 vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ carries din at 0.8 to 1.4 V
Xsfb1_p din  sel1b cfb1 avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ half the NMOS
Xgft1   cft1 sel1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate
Xgfb1   cfb1 sel1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate

* Cf2: 1 pF
Xcf2_0  cft2 cfb2 cap_cmim w=12.91u l=12.91u
Xcf2_1  cft2 cfb2 cap_cmim w=12.91u l=12.91u
Xcf2_2  cft2 cfb2 cap_cmim w=12.91u l=12.91u
Xcf2_3  cft2 cfb2 cap_cmim w=12.91u l=12.91u
Xsft2_n fb   sel2  cft2 vss  sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsft2_p fb   sel2b cft2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsfb2_n din  sel2  cfb2 vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ carries din at 0.8 to 1.4 V
Xsfb2_p din  sel2b cfb2 avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ half the NMOS
Xgft2   cft2 sel2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate
Xgfb2   cfb2 sel2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate

* Cf3: 2 pF
Xcf3_0  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_1  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_2  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_3  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_4  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_5  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_6  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xcf3_7  cft3 cfb3 cap_cmim w=12.91u l=12.91u
Xsft3_n fb   sel3  cft3 vss  sg13_hv_nmos w=16u l=0.45u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsft3_p fb   sel3b cft3 avdd sg13_hv_pmos w=16u l=0.45u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ TG for out 1.0 to 3.1 V, 2u per unit
Xsfb3_n din  sel3  cfb3 vss  sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ carries din at 0.8 to 1.4 V
Xsfb3_p din  sel3b cfb3 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ half the NMOS
Xgft3   cft3 sel3b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate
Xgfb3   cfb3 sel3b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ grounds an idle plate

* ---- reset switch fb-g and its dummies ----
* g sits at 2.27 / 2.71 / 3.15 V in reset (ss_cold / tt / ff_hot), so the PMOS carries the
* switch (2.3 kOhm at ss_cold). The g side sets the release step. Its dummy must turn on after the
* switch has opened, so that all its charge comes from g: it hangs on rst, which the driver
* switches a gate delay after rstb. The fb side only kicks out. Its dummy has its own inverter from
* rstb, so it takes its charge from out while the switch gives it. Both dummies are trimmed in the
* channel on the extracted core (the layout's fb-rstb and fb-rstf strays are part of the balance),
* whose shifters switch in 0.2 to 0.3 ns.
Xrst_n   fb   rst  g    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.38p  ad=0.38p  ps=2.76u pd=2.76u
Xrst_p   fb   rstb g    avdd sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.52p  ad=1.52p  ps=8.76u pd=8.76u $ small: release charge
Xrstd_n  g    rstb g    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p  ad=0.19p  ps=1.76u pd=1.76u $ half-size dummy
Xrstd_p  g    rst  g    avdd sg13_hv_pmos w=2.145u l=0.45u ng=1 as=0.8151p ad=0.8151p ps=5.05u pd=5.05u $ trimmed in the channel, extracted core
Xrstf_n  fb   rstb fb   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p  ad=0.19p  ps=1.76u pd=1.76u $ half-size dummy
Xrstf_p  fb   rstf fb   avdd sg13_hv_pmos w=1.1u l=0.45u ng=1 as=0.418p ad=0.418p ps=2.96u pd=2.96u $ trimmed in the channel, extracted core
Xrsti_p  rstf rstb avdd avdd sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.76p  ad=0.76p  ps=4.76u pd=4.76u $ fast fall: with the switch
Xrsti_n  rstf rstb vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.76p  ad=0.76p  ps=4.76u pd=4.76u

* ---- detector reset switch din-vdet and its dummies on din ----
* vdet is 0.8 to 1.4 V, so the NMOS carries the switch. R_rst + R_drst is 3.0 kOhm at ss_cold.
* The NMOS dummy has its own inverter from drst, so it turns on only after the switch has opened
* and takes all its charge from din.
Xdrst_n  vdet drst  din vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 0.8 kOhm at ss_cold
Xdrst_p  vdet drstb din avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ half the NMOS
Xdrstd_n din  drstd din vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ half-size dummy
Xdrstd_p din  drst  din avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ half-size dummy
Xdrsti_p drstd drst avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ trips at 1.2 to 1.4 V,
Xdrsti_n drstd drst vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ after the switch opens

* ---- decoupling capacitor, 4 x 2.5 pF, top plates on g ----
Xcdec0   g   din cap_cmim w=40.82u l=40.82u
Xcdec1   g   din cap_cmim w=40.82u l=40.82u
Xcdec2   g   din cap_cmim w=40.82u l=40.82u
Xcdec3   g   din cap_cmim w=40.82u l=40.82u

.ends ctia_net
