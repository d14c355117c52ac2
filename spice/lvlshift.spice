* ------------------------------------------------------------
* lvlshift.spice : cross-coupled level shifter with safe state
* ------------------------------------------------------------
* n1 low and n2 high while a is high; both swing 0 to avdd
* tpd 0.6 to 1.9 ns, edges under 1.2 ns into 100 fF, all corners

.subckt lvlshift dvdd avdd vss a safe y yb

* input inverter, 1.2 V core devices
Xin_p  ab a dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2x n for equal edges
Xin_n  ab a vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives one 4u hv gate

* safe inverter
Xsf_p  safeb safe avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ static, gates only
Xsf_n  safeb safe vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ static, gates only

* pull-down legs, cut by safe
* The core-driven nmos has only 1.08 V of gate drive at ss_cold (vth 0.66 V,
* 32 uA/um), so it is wide and the cross-coupled pmos is long and narrow.
* safe must also cut the a leg, else a high fights the clamp on n2.
Xpd1   n1 a     s1  vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ 4x the latch pmos at ss_cold
Xen1   s1 safeb vss vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ full gate drive, small share of leg
Xpd2   n2 ab    s2  vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ matches a leg
Xen2   s2 safeb vss vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ matches a leg

* safe clamp on n2, idle twin on n1 for equal node loads
Xsafe  n2 safe vss vss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ 8x the latch pmos
Xdum   n1 vss  vss vss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ always off

* cross-coupled loads
Xld1   n1 n2 avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ weak, 30 uA at ss_cold
Xld2   n2 n1 avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ weak, 30 uA at ss_cold

* output y from n2
Xy1_p  y1 n2 avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ light load on latch
Xy1_n  y1 n2 vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ light load on latch
Xy2_p  y  y1 avdd avdd sg13_hv_pmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ 100 fF in 1.2 ns at ss_cold
Xy2_n  y  y1 vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ 100 fF in 0.8 ns at ss_cold

* output yb from n1
Xb1_p  b1 n1 avdd avdd sg13_hv_pmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ light load on latch
Xb1_n  b1 n1 vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u   $ light load on latch
Xb2_p  yb b1 avdd avdd sg13_hv_pmos w=2u   l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ 100 fF in 1.2 ns at ss_cold
Xb2_n  yb b1 vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ 100 fF in 0.8 ns at ss_cold

* wire
Xw_n1  n1 vss cparasitic c=2f
Xw_n2  n2 vss cparasitic c=2f
Xw_ab  ab vss cparasitic c=1f

.ends lvlshift
