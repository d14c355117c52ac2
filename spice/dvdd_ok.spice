* ------------------------------------------------------------
* dvdd_ok.spice : core supply detector, safe high without dvdd
* ------------------------------------------------------------
* No bias exists in power-down, so a four-diode pmos stack across avdd
* makes its own nA reference; its mirror pulls x up against an nmos gated
* by dvdd, and the sense trip is where that nmos sinks the mirror current.
* The stack devices sit in their own wells (bulk at source), so each sees
* avdd/4 without body effect. Leakage alone would not do: it spans 1e4
* over the corners and falls below the simulator's gmin at ss_cold.
*
* The sense trip lies 60 to 190 mV of dvdd below the level at which a
* shifter whose input is high can switch, so it only releases a replica of
* that shifter (its pull-down legs and latch, input at dvdd), and safe falls
* once the replica has flipped. The sense trip alone gives the falling trip
* and resets the replica. The replica's input leg is 3/4 of the shifter's,
* so it flips a little above a shifter's bare threshold, where a shifter
* released by safe turns over within a few us.
* Figures from the dvdd_ok bench (dvdd at 1 V/ms), ss_cold / tt / ff_hot:
*   trip up (replica) 0.860 / 0.751 / 0.608 V
*   trip down (sense) 0.306 / 0.428 / 0.361 V
*   sense trip up     0.66 / 0.59 / 0.52 V
*   follow gap        1.7 / 1.8 / 4.9 mV of dvdd from trip up to the shifter's y
*   supply current    safe 0.35 / 1.7 / 4.0 nA, ok 0.46 / 2.6 / 6.1 nA
*   replica fight     10 uA average, peaks 76 / 123 / 141 uA, only while dvdd
*                     lies between the two up trips
*   x                 ok 0 V, safe avdd
*   r1 / r2           reset avdd / 0 V, ok 0 V / avdd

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

* reset high until the sense trip
Xrs_p  reset out1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u  $ gates only
Xrs_n  reset out1 vss  vss  sg13_hv_nmos w=0.3u l=0.45u as=0.11p ad=0.11p ps=1.36u pd=1.36u  $ gates only

* shifter replica, input at dvdd; out1 stands for the shifter's safeb, reset for its safe
Xrpd1  r1   dvdd  rs1  vss  sg13_hv_nmos w=3u   l=0.45u as=1.14p ad=1.14p ps=6.76u pd=6.76u   $ 3/4 of the shifter's Xpd1
Xren1  rs1  out1  vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ as Xen1
Xrpd2  r2   vss   rs2  vss  sg13_hv_nmos w=4u   l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ as Xpd2, its ab low
Xren2  rs2  out1  vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ as Xen2
Xrcl   r2   reset vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ as the safe clamp
Xrdum  r1   vss   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ as Xdum
Xrld1  r1   r2    avdd avdd sg13_hv_pmos w=0.5u l=1u    as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ as Xld1
Xrld2  r2   r1    avdd avdd sg13_hv_pmos w=0.5u l=1u    as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ as Xld2
Xry_p  ry   r2    avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ as Xy1, n2's load
Xry_n  ry   r2    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ as Xy1
Xw_r1  r1   vss   cparasitic c=2f
Xw_r2  r2   vss   cparasitic c=2f

* wiring
Xw_o1  out1  vss  cparasitic c=5f
Xw_rs  reset vss  cparasitic c=5f
Xw_ry  ry    vss  cparasitic c=5f
Xw_gd  good  vss  cparasitic c=5f

* good once the sense has tripped and the replica has flipped
Xgd_pa good_mid reset avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ stacked, twice the nmos
Xgd_pb good ry    good_mid avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xgd_na good reset vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xgd_nb good ry    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u

* output, drives 12 shifters
* The pull-down is weak, so safe falls over about 0.2 us and is past mid-rail before any
* shifter's clamp lets go; the rise stays fast.
Xi2p   safe good avdd avdd sg13_hv_pmos w=2u    l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xi2n   safe good vss  vss  sg13_hv_nmos w=0.15u l=30u   as=0.057p ad=0.057p ps=1.06u pd=1.06u

.ends dvdd_ok
