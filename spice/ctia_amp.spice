* ------------------------------------------------------------
* ctia_amp.spice : PMOS-input cascode common-source CTIA amplifier
* ------------------------------------------------------------
.subckt ctia_amp avdd vss g out vbp vcp vcn vbn
* vbp is not used inside: M1 is biased by the reset loop through g.
* Reset level avdd - Vsg(M1): 2.26 / 2.69 / 3.12 V (ss_cold / tt / ff_hot). out ramps down 1.2 V
* from there; at ss_cold the channel's full-scale ramp ends at 1.17 V (channel bench, schematic),
* about 0.45 V above the load stack's saturation.
* A0 over the ramp: 2900 (top, ff_hot) to 75000; the top is set by the NMOS cascode at 2.5 V Vds.

* ---- input device and PMOS cascode ----
Xm1    d1  g   avdd avdd sg13_hv_pmos w=300u l=0.5u ng=30 as=60p   ad=57p   ps=332u   pd=311.4u $ moderate inversion: gm 0.55 mS at ff_hot, Cgg 0.31 pF
Xm1_c  out vcp d1   avdd sg13_hv_pmos w=120u l=1u   ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ L 1u: output resistance at the reset level

* ---- cascoded NMOS current-source load, 30 uA ----
Xml_c  out vcn dl   vss  sg13_hv_nmos w=60u  l=2u   ng=6  as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 30x the bias replica; L 2u: Rout at high Vds
Xml    dl  vbn vss  vss  sg13_hv_nmos w=30u  l=10u  ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u $ 30x the vbn reference density, low gm

* ---- wire loads ----
Xpar_d1 d1 avdd cparasitic c=10f
Xpar_dl dl vss  cparasitic c=10f

.ends ctia_amp
