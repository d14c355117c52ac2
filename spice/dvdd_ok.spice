* ------------------------------------------------------------
* dvdd_ok.spice : core supply detector, safe high without dvdd
* ------------------------------------------------------------
* No bias exists in power-down, so a four-diode pmos stack across avdd
* makes its own nA reference; its mirror pulls x up against an nmos gated
* by dvdd, and the trip is where that nmos sinks the mirror current. The
* stack devices sit in their own wells (bulk at source), so each sees
* avdd/4 without body effect. Leakage alone would not do: it spans 1e4
* over the corners and falls below the simulator's gmin at ss_cold.
*   trip up / down   ss_cold 0.62 / 0.57 V, tt 0.57 / 0.48 V, ff_hot 0.51 / 0.39 V
*   supply current   safe 0.30 / 1.7 / 3.9 nA, ok 0.46 / 2.6 / 5.9 nA
*   x                ok 0 V, safe avdd

.subckt dvdd_ok avdd vss dvdd safe

* reference stack, avdd/4 on each diode
Xst1   g1   g1   avdd avdd sg13_hv_pmos w=0.15u l=90u as=0.057p ad=0.057p ps=1.06u pd=1.06u  $ long: nA at avdd/4
Xst2   g2   g2   g1   g1   sg13_hv_pmos w=0.15u l=90u as=0.057p ad=0.057p ps=1.06u pd=1.06u  $ own well
Xst3   g3   g3   g2   g2   sg13_hv_pmos w=0.15u l=90u as=0.057p ad=0.057p ps=1.06u pd=1.06u  $ own well
Xst4   vss  vss  g3   g3   sg13_hv_pmos w=0.15u l=90u as=0.057p ad=0.057p ps=1.06u pd=1.06u  $ own well

* pull-up on x, half the stack current
Xpw    x    g1   avdd avdd sg13_hv_pmos w=0.15u l=180u as=0.057p ad=0.057p ps=1.06u pd=1.06u $ half of Xst1

* keeper while safe, four times the stack current
Xksw   k    out1 avdd avdd sg13_hv_pmos w=1u    l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u     $ switch
Xk     x    g1   k    avdd sg13_hv_pmos w=0.6u  l=90u as=0.23p ad=0.23p ps=1.96u pd=1.96u      $ 4x Xst1

* dvdd sense
Xmn    x    dvdd vss  vss  sg13_hv_nmos w=0.3u  l=6u  as=0.11p ad=0.11p ps=1.36u pd=1.36u      $ sinks the mirror at 0.5 V

* holds x at avdd while avdd ramps up with the stack still off
Xcx    avdd x cap_cmim w=4u l=4u                                                             $ 24 fF against 3 fF on x

* first inverter, long so a slow x costs little crowbar current
Xi1p   out1 x    avdd avdd sg13_hv_pmos w=0.3u  l=2u  as=0.11p ad=0.11p ps=1.36u pd=1.36u
Xi1n   out1 x    vss  vss  sg13_hv_nmos w=0.3u  l=2u  as=0.11p ad=0.11p ps=1.36u pd=1.36u

* output, drives 12 shifters
Xi2p   safe out1 avdd avdd sg13_hv_pmos w=2u    l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi2n   safe out1 vss  vss  sg13_hv_nmos w=1u    l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends dvdd_ok
