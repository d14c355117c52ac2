* ------------------------------------------------------------
* sh_amp.spice : two-stage Miller hold amplifier with power-down
* ------------------------------------------------------------
* 41 uA over the corners (10 tail, 30 output, from vbsh at 1 uA per 2u/4u).
* Node ranges, idle at vcm (ss_cold / tt / ff_hot): tail 0.53 / 0.72 / 0.91 V,
* d1 1.99 / 2.38 / 2.78 V, o1 2.22 / 2.64 / 3.07 V.
.subckt sh_amp avdd vss inp inn out vbsh pd pdb

* bias gate, cut in power-down
Xbp  vbsh pdb  nb   vss  sg13_hv_nmos w=1u   l=0.5u       as=0.38p ad=0.38p ps=2.76u pd=2.76u $ pass, no current
Xbn  nb   pd   vss  vss  sg13_hv_nmos w=1u   l=0.5u       as=0.38p ad=0.38p ps=2.76u pd=2.76u $ clamp to vss

* input stage, 10 uA
Xm5  tail nb   vss  vss  sg13_hv_nmos w=20u  l=4u   ng=10 as=7.6p  ad=7.6p  ps=40.8u pd=40.8u $ 10 x reference
Xm1  d1   inn  tail vss  sg13_hv_nmos w=8u   l=2u   ng=2  as=3.04p ad=3.04p ps=16.8u pd=16.8u $ moderate inversion, gm about 50 uS
Xm2  o1   inp  tail vss  sg13_hv_nmos w=8u   l=2u   ng=2  as=3.04p ad=3.04p ps=16.8u pd=16.8u
Xm3  d1   d1   avdd avdd sg13_hv_pmos w=4u   l=1u         as=1.52p ad=1.52p ps=8.76u pd=8.76u $ mirror load
Xm4  o1   d1   avdd avdd sg13_hv_pmos w=4u   l=1u         as=1.52p ad=1.52p ps=8.76u pd=8.76u

* output stage, 30 uA
Xm6  out  o1   avdd avdd sg13_hv_pmos w=120u l=0.5u ng=12 as=45.6p ad=45.6p ps=241u  pd=241u  $ wide: gm6 puts p2 above 2 fc with 10 pF
Xm7  out  nb   vss  vss  sg13_hv_nmos w=60u  l=4u   ng=30 as=22.8p ad=22.8p ps=121u  pd=121u  $ 30 x reference: 2.5 V/us down slew

* compensation
Xrz  o1   cz   vss  rppd w=0.5u l=20u                                                          $ nulling resistor, 10 kOhm
Xcc  cz   out  cap_cmim w=35u l=35u                                                            $ Cc 1.8 pF

* reference hold
* inp sits on vcmh, which floats while the levels are read, so this capacitor
* keeps the input pair's kicks on it small; they undo themselves as the loop settles.
Xcf  inp  vss  cap_cmim w=36.5u l=36.5u                                                        $ 2 pF

* power-down
Xpo  o1   pdb  avdd avdd sg13_hv_pmos w=1u   l=0.5u       as=0.38p ad=0.38p ps=2.76u pd=2.76u $ m6 gate to avdd
Xpv  out  pd   vss  vss  sg13_hv_nmos w=2u   l=0.5u       as=0.76p ad=0.76p ps=4.76u pd=4.76u $ park output at vss

* wiring
Xw1  o1   vss  cparasitic c=15f
Xw2  out  vss  cparasitic c=30f
Xw3  tail vss  cparasitic c=10f
.ends sh_amp
