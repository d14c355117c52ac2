* ------------------------------------------------------------
* sh.spice : flip-around sample-and-hold with break-before-make
* ------------------------------------------------------------

* ------------------------------------------------------------
* break-before-make gate
* ------------------------------------------------------------
* g and gb drive one transmission gate, at once or through sh_slew. g rises only
* while x is high and every partner reports free. free watches the switch's own
* NMOS gate (sense): it rises 5 to 10 ns after sense has fallen and drops as
* sense rises. Unused partner inputs are tied to avdd.
.subckt sh_bbm avdd vss x f1 f2 f3 g gb sense free

* enable, nand of command and partners
Xna  gb   x     avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnb  gb   f1    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnc  gb   f2    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnd  gb   f3    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xn1  gb   x     s1   vss  sg13_hv_nmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ stack of four: double width
Xn2  s1   f1    s2   vss  sg13_hv_nmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xn3  s2   f2    s3   vss  sg13_hv_nmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xn4  s3   f3    vss  vss  sg13_hv_nmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u

* switch drive
Xgp  g    gb    avdd avdd sg13_hv_pmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xgn  g    gb    vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* dead time, slow rise only
* dl crosses the next inverter over ns, so that inverter is long: its crowbar
* current dips the supply, which the CTIA output follows during the ramp.
Xdp  dl   sense avdd avdd sg13_hv_pmos w=0.5u l=4u    as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak pull-up sets the delay
Xdn  dl   sense vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xdc  dl   vss   cap_cmim w=5u l=5u                                                          $ delay capacitor, 38 fF
Xbp  db   dl    avdd avdd sg13_hv_pmos w=0.5u l=2u    as=0.19p ad=0.19p ps=1.76u pd=1.76u $ long: little crowbar
Xbn  db   dl    vss  vss  sg13_hv_nmos w=0.5u l=2u    as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xfp  free db    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ two gate loads
Xfn  free db    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
.ends sh_bbm

* ------------------------------------------------------------
* slow turn-off
* ------------------------------------------------------------
* g and gb follow gf and gbf through equal resistors with one capacitor
* between them, so they fall and rise as mirror images (g + gb stays near avdd)
* with a time constant of 150 / 95 / 60 ns (ss_cold / tt / ff_hot). The NMOS and
* PMOS halves then let go together near mid-supply, their overlap charges cancel,
* and the channel charge leaves while the switch still conducts, slowly enough
* for the CTIA loop to follow. Turn-on is fast through the two clamps.
.subckt sh_slew avdd vss gf gbf g gb
Xrg  gf   g     vss  rhigh w=0.5u l=200u                                                    $ 590 kOhm
Xrgb gbf  gb    vss  rhigh w=0.5u l=200u
Xcg  g    gb    cap_cmim w=6.3u l=6.3u                                                      $ 60 fF, seen doubled
Xonp g    gbf   avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ turn-on clamps
Xonn gb   gf    vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xwg  g    vss   cparasitic c=5f
Xwgb gb   vss   cparasitic c=5f
.ends sh_slew

* ------------------------------------------------------------
* top switch drive
* ------------------------------------------------------------
* Both edges are made here from a, one inverter apart, so they start together;
* the shifter's own complement arrives about 1 ns after its true output.
.subckt sh_top_drive avdd vss a g gb
Xap  ab   a     avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xan  ab   a     vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xbp  gbf  a     avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xbn  gbf  a     vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xcp  gf   ab    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xcn  gf   ab    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xsl  avdd vss   gf   gbf  g    gb   sh_slew
.ends sh_top_drive

* ------------------------------------------------------------
* capacitors and switches
* ------------------------------------------------------------
.subckt sh_net avdd vss vin vcm vcmh inn vout top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb az azb

* gates with dead time
* Partners that must never conduct together: az with out_r and out_e, out_r with
* out_e, and each in_x with its out_x. The complements of az, in_* and out_* are
* left unused because each gate makes its own.
Xgaz avdd vss az    fr_or fr_oe avdd  g_az  gb_az  g_az  fr_az  sh_bbm
Xgir avdd vss in_r  fr_or avdd  avdd  gf_ir gbf_ir g_ir  fr_ir  sh_bbm
Xgie avdd vss in_e  fr_oe avdd  avdd  gf_ie gbf_ie g_ie  fr_ie  sh_bbm
Xgor avdd vss out_r fr_az fr_ir fr_oe g_or  gb_or  g_or  fr_or  sh_bbm
Xgoe avdd vss out_e fr_az fr_ie fr_or g_oe  gb_oe  g_oe  fr_oe  sh_bbm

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
