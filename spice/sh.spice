* ------------------------------------------------------------
* sh.spice : flip-around sample-and-hold with break-before-make
* ------------------------------------------------------------

* ------------------------------------------------------------
* break-before-make gate
* ------------------------------------------------------------
* g and gb drive one transmission gate. g rises only while x is high and every
* partner reports free; free rises 5 to 10 ns after g falls and drops at once
* when g rises. Unused partner inputs are tied to avdd.
.subckt sh_bbm avdd vss x f1 f2 f3 g gb free

* enable, nand of command and partners
Xna  gb   x    avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnb  gb   f1   avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnc  gb   f2   avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnd  gb   f3   avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xn1  gb   x    s1   vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ stack of four: double width
Xn2  s1   f1   s2   vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xn3  s2   f2   s3   vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xn4  s3   f3   vss  vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u

* switch drive
Xgp  g    gb   avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xgn  g    gb   vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* dead time, slow rise only
Xdp  dl   g    avdd avdd sg13_hv_pmos w=0.5u l=4u as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak pull-up sets the delay
Xdn  dl   g    vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xdc  dl   vss  cap_cmim w=5u l=5u                                                        $ delay capacitor, 38 fF
Xbp  db   dl   avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xbn  db   dl   vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xfp  free db   avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xfn  free db   vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends sh_bbm

* ------------------------------------------------------------
* capacitors and switches
* ------------------------------------------------------------
.subckt sh_net avdd vss vin vcm vcmh inn vout top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb az azb

* gates with dead time
* Partners that must never conduct together: az with out_r and out_e, out_r with
* out_e, and each in_x with its out_x. The complements of az, in_* and out_* are
* left unused because each gate makes its own.
Xgaz avdd vss az    fr_or fr_oe avdd  g_az  gb_az  fr_az  sh_bbm
Xgir avdd vss in_r  fr_or avdd  avdd  g_ir  gb_ir  fr_ir  sh_bbm
Xgie avdd vss in_e  fr_oe avdd  avdd  g_ie  gb_ie  fr_ie  sh_bbm
Xgor avdd vss out_r fr_az fr_ir fr_oe g_or  gb_or  fr_or  sh_bbm
Xgoe avdd vss out_e fr_az fr_ie fr_or g_oe  gb_oe  fr_oe  sh_bbm

* sampling capacitors, top plate on inn side
Xcr  tr   pr   cap_cmim w=11.55u l=11.55u                                               $ 0.2 pF, kT/C 144 uV
Xce  te   pe   cap_cmim w=11.55u l=11.55u

* top switches, straight from the shifters: they set the sampling instant
Xtrn tr   top_r  inn  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ small: injection onto Cs
Xtrp tr   top_rb inn  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xten te   top_e  inn  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xtep te   top_eb inn  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* input switches
Xirn pr   g_ir  vin  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xirp pr   gb_ir vin  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xien pe   g_ie  vin  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xiep pe   gb_ie vin  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* flip switches
Xorn pr   g_or  vout vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xorp pr   gb_or vout avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xoen pe   g_oe  vout vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xoep pe   gb_oe vout avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* unity-gain switch
Xazn vout g_az  inn  vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ in the idle loop: low resistance
Xazp vout gb_az inn  avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u

* vcm hold, open with in_e
* vcmh floats from the end sample through both reads, so the input pair's kicks
* on it undo themselves, and the switch's own injection is common to both reads.
Xvcn vcmh g_ie  vcm  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xvcp vcmh gb_ie vcm  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* wiring
Xw1  inn  vss cparasitic c=20f
Xw2  vout vss cparasitic c=50f
Xw3  tr   vss cparasitic c=5f
Xw4  te   vss cparasitic c=5f
Xw5  pr   vss cparasitic c=15f                                                           $ bottom plate to substrate
Xw6  pe   vss cparasitic c=15f
Xw7  vcmh vss cparasitic c=10f
.ends sh_net

* ------------------------------------------------------------
* sample-and-hold
* ------------------------------------------------------------
* sh_net and sh_amp meet at inn and vout here, so a loop bench can join them
* across its own break at the amplifier output.
.subckt sh avdd vss vin vcm vout vbsh pd pdb top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb az azb
Xnet avdd vss vin vcm vcmh inn vout top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb az azb sh_net
Xamp avdd vss vcmh inn vout vbsh pd pdb sh_amp
.ends sh
