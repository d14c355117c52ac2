* ------------------------------------------------------------
* ctia_amp.spice : PMOS-input cascode common-source CTIA amplifier
* ------------------------------------------------------------
.subckt ctia_amp avdd vss g out vbp vcp vcn vbn
* vbp is not used inside: M1 is biased by the reset loop through g.
* One branch, 20 uA, set by the load from vbn (20x the bias generator's 1 uA reference).
* Reset level avdd - Vsg(M1): 2.27 / 2.71 / 3.15 V (ss_cold / tt / ff_hot). out ramps down 1.2 V
* from there; at ss_cold the full-scale ramp ends at 1.19 V (channel bench, csel 0, schematic),
* about 0.6 V above the load stack's saturation. dl sits at 0.51 / 0.56 / 0.60 V.

* ---- input device and PMOS cascode ----
Xm1    d1  g   avdd avdd sg13_hv_pmos w=300u l=0.5u ng=30 as=60p   ad=57p   ps=332u   pd=311.4u $ gm/Id 25 / 21 / 18: gm 0.50 / 0.42 / 0.36 mS, Cgg 0.29 pF
Xm1_c  out vcp d1   avdd sg13_hv_pmos w=120u l=1u   ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ L 1u: output resistance at the reset level

* ---- cascoded NMOS current-source load, 20 uA ----
Xml_c  out vcn dl   vss  sg13_hv_nmos w=40u  l=2u   ng=4  as=9.6p  ad=7.6p  ps=55.2u  pd=41.52u $ 20x the bias replica; L 2u: Rout at high Vds
Xml    dl  vbn vss  vss  sg13_hv_nmos w=20u  l=10u  ng=2  as=4.8p  ad=4.8p  ps=27.6u  pd=27.6u  $ 20x the vbn reference (W/L 0.1), low gm

.ends ctia_amp
