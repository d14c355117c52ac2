* ------------------------------------------------------------
* sh_gates.spice : switch gates of the sample-and-hold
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
* and gate
* ------------------------------------------------------------
* Joins free signals into one partner input. Its delay (about 1 ns) adds to the
* 5 to 10 ns dead time of the gates it joins.
.subckt sh_and2 avdd vss a b y
Xpa  yb   a     avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpb  yb   b     avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xna  yb   a     s1   vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ stack of two: double width
Xnb  s1   b     vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xyp  y    yb    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xyn  y    yb    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
.ends sh_and2
