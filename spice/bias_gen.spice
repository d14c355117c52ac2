* ------------------------------------------------------------
* bias_gen.spice : cascode bias generator with power-down
* ------------------------------------------------------------
.subckt bias_gen avdd vss ibias pd pdb vbp vcp vcn vbn vbsh vcm
* Draws 5.3 to 5.8 uA from avdd besides the 1 uA pin current; 0.14 nA in power-down at ff_hot.

* ---- input switch and vbn reference, 1 uA from the pin ----
* The reference is larger than the CTIA load (360 against 200 um2), so its flicker noise on vbn
* stays within budget. Pin at 1.12 / 1.05 / 0.98 V (ss_cold / tt / ff_hot).
Xsw_in  ibias pdb vbn  vss sg13_hv_nmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ series switch: pd opens ibias
Xnref_c vbn   vcn nref vss sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ load cascode replica, 1/20
Xnref   nref  vbn vss  vss sg13_hv_nmos w=6u   l=60u  ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ load replica 1/20, area >= load: flicker

* ---- PMOS master, vbp, 1 uA ----
* Xna is left uncascoded so the generator cannot rest with vcn at zero.
Xna     vbp   vbn vss  vss sg13_hv_nmos w=6u   l=60u  ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ copy of the reference: vbsh accuracy
Xpm_c   vbp   vcp pm   avdd sg13_hv_pmos w=4u  l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ CTIA cascode density
Xpm     pm    vbp avdd avdd sg13_hv_pmos w=2u  l=10u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ long L: matching

* ---- vcp: PMOS low-voltage cascode bias, 1 uA ----
* M1 source-drain 0.17 to 0.22 V over the corners
Xnb     vcp   vbn vss  vss sg13_hv_nmos w=6u   l=60u  ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ copy of the reference
Xpcp_b  vcp   vcp pcp  avdd sg13_hv_pmos w=4u  l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ CTIA cascode density
Xpcp_t  pcp   vcp avdd avdd sg13_hv_pmos w=1u  l=2u   ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ triode: sets M1 vsd

* ---- vcn: NMOS low-voltage cascode bias, 1 uA ----
* CTIA load drain 0.51 to 0.60 V, above its 0.35 to 0.41 V saturation
Xpx     px    vbp avdd avdd sg13_hv_pmos w=2u  l=10u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ master copy
Xpx_c   vcn   vcp px   avdd sg13_hv_pmos w=4u  l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ master cascode copy
Xncn_t  vcn   vcn ncn  vss sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ load cascode density
Xncn_b  ncn   vcn vss  vss sg13_hv_nmos w=1u   l=30u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ triode: sets load vds

* ---- vbsh: 1 uA into a 2u/4u diode ----
* vbsh 0.88 / 0.79 / 0.70 V (ss_cold / tt / ff_hot); the diode carries 1.004 to 1.007 uA
Xpy     py    vbp avdd avdd sg13_hv_pmos w=2u  l=10u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ master copy
Xpy_c   vbsh  vcp py   avdd sg13_hv_pmos w=4u  l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ master cascode copy
Xnsh    vbsh  vbsh vss vss sg13_hv_nmos w=2u   l=4u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ hold amplifier unit device

* ---- vcm: two matched PMOS diodes, each in its own well ----
* vcm = avdd/2; gate load only
Xpcm_sw vt    pd  avdd avdd sg13_hv_pmos w=2u  l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ power-down switch
Xpcm_t  vcm   vcm vt   vt   sg13_hv_pmos w=2u  l=20u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ 0.9 to 1.8 uA: settles in 2 us
Xpcm_b  vss   vss vcm  vcm  sg13_hv_pmos w=2u  l=20u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ matched to the top one

* ---- power-down clamps ----
Xpd_bn  vbn   pd  vss  vss  sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_cn  vcn   pd  vss  vss  sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_sh  vbsh  pd  vss  vss  sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_cm  vcm   pd  vss  vss  sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpu_bp  vbp   pdb avdd avdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpu_cp  vcp   pdb avdd avdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends bias_gen
