* ------------------------------------------------------------
* bias_gen.spice : bias generator, one branch set per CTIA, power-down
* ------------------------------------------------------------
.subckt bias_gen avdd vss ibias pd pdb vbp vcp vcn vbn vbsh vcm pd_b pdb_b vcp_b vcn_b vbn_b
* Draws 6.9 / 7.3 / 7.8 uA from avdd besides the 1 uA pin current with channel B cut (pd_b high)
* and 9.9 / 10.3 / 10.8 uA with both channels on (ss_cold / tt / ff_hot); 0.19 nA in power-down
* at ff_hot.
* Each CTIA's vbn, vcn and vcp come from its own branches, so a channel whose load falls into
* triode (an over-ranged ramp) pulls only its own lines.
* The 1 uA reaches each vbn through four mirrors (nm, na, pm, pn), whose flicker noise is copied
* 20 times into the load. In strong inversion a mirror's relative current noise falls with L and
* not with W, so these devices are long for noise and narrow for a fast wake-up.

* ---- input switch and master reference, 1 uA from the pin ----
* Pin at 1.43 / 1.40 / 1.36 V
Xsw_in    ibias  pdb   vbm    vss  sg13_hv_nmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ series switch: pd opens ibias
Xnm       vbm    vbm   vss    vss  sg13_hv_nmos w=2u   l=60u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ master unit; L for flicker

* ---- PMOS master vbp, 2 uA ----
* vbp 1.12 / 1.41 / 1.71 V. Two units: with one, vbp (seven PMOS units of gate) settles too
* slowly for the wake. Long L makes the copies' drain voltage irrelevant, so none is cascoded.
Xna       vbp    vbm   vss    vss  sg13_hv_nmos w=4u   l=60u  ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u   $ two master units
Xpm       vbp    vbp   avdd   avdd sg13_hv_pmos w=4u   l=40u  ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u   $ two PMOS units (2u/40u); L for flicker

* ---- channel A: vbn reference, 1 uA ----
* vbn 1.116 / 1.047 / 0.979 V
Xpn_a     vbn    vbp   avdd   avdd sg13_hv_pmos w=2u   l=40u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS unit; L for flicker
Xnref_ca  vbn    vcn   nref_a vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ load cascode replica, 1/20
Xnref_a   nref_a vbn   vss    vss  sg13_hv_nmos w=6u   l=60u  ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ load replica 1/20, area >= load: flicker

* ---- channel A: vcn, NMOS low-voltage cascode bias, 1 uA ----
* vcn 1.461 / 1.428 / 1.395 V: CTIA load drain 0.51 to 0.60 V, above its 0.35 to 0.41 V saturation
Xpx_a     vcn    vbp   avdd   avdd sg13_hv_pmos w=2u   l=40u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS unit
Xncn_ta   vcn    vcn   ncn_a  vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ load cascode density
Xncn_ba   ncn_a  vcn   vss    vss  sg13_hv_nmos w=1u   l=30u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ triode: sets load vds

* ---- channel A: vcp, PMOS low-voltage cascode bias, 1 uA ----
* vcp 1.893 / 2.272 / 2.656 V: M1 source-drain 0.17 to 0.22 V. The sink copies the vcn stack, so
* the master line carries no more gate.
Xnvp_ta   vcp    vcn   nvp_a  vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ copy of the vcn stack
Xnvp_ba   nvp_a  vcn   vss    vss  sg13_hv_nmos w=1u   l=30u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpcp_ba   vcp    vcp   pcp_a  avdd sg13_hv_pmos w=4u   l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   $ CTIA cascode density
Xpcp_ta   pcp_a  vcp   avdd   avdd sg13_hv_pmos w=1u   l=2u   ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   $ triode: sets M1 vsd

* ---- channel B: the same three branches, cut by pd_b ----
* The cut PMOS copies stay on vbp with their drains held at avdd. Switching pd_b moves vbp by
* about 0.1 V and channel A's load current by up to 9% (0.03% after 5 us, 0.0003% after 8 us at
* ff_hot), so pd_b may change only a wake-up ahead of channel A's next reset release.
Xpn_b     pn_b   vbp   avdd   avdd sg13_hv_pmos w=2u   l=40u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS unit; L for flicker
Xsn_b     pn_b   pdb_b vbn_b  vss  sg13_hv_nmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ B's switch
Xhn_b     pn_b   pdb_b avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnref_cb  vbn_b  vcn_b nref_b vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ load cascode replica, 1/20
Xnref_b   nref_b vbn_b vss    vss  sg13_hv_nmos w=6u   l=60u  ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ load replica 1/20
Xpx_b     px_b   vbp   avdd   avdd sg13_hv_pmos w=2u   l=40u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS unit
Xsx_b     px_b   pdb_b vcn_b  vss  sg13_hv_nmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ B's switch
Xsx_bp    px_b   pd_b  vcn_b  avdd sg13_hv_pmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS half: vcn_b kicks up to 2 V
Xhx_b     px_b   pdb_b avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xncn_tb   vcn_b  vcn_b ncn_b  vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Xncn_bb   ncn_b  vcn_b vss    vss  sg13_hv_nmos w=1u   l=30u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xnvp_tb   vcp_b  vcn_b nvp_b  vss  sg13_hv_nmos w=2u   l=2u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ off with vcn_b
Xnvp_bb   nvp_b  vcn_b vss    vss  sg13_hv_nmos w=1u   l=30u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpcp_bb   vcp_b  vcp_b pcp_b  avdd sg13_hv_pmos w=4u   l=1u   ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xpcp_tb   pcp_b  vcp_b avdd   avdd sg13_hv_pmos w=1u   l=2u   ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* ---- vbsh: 1 uA into a 2u/4u diode ----
* vbsh 0.875 / 0.788 / 0.700 V
Xpy       vbsh   vbp   avdd   avdd sg13_hv_pmos w=2u   l=40u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ PMOS unit: exact 1 uA
Xnsh      vbsh   vbsh  vss    vss  sg13_hv_nmos w=2u   l=4u   ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ hold amplifier unit device

* ---- vcm: two matched PMOS diodes, each in its own well ----
* vcm = avdd/2; gate load only
Xpcm_sw   vt     pd    avdd   avdd sg13_hv_pmos w=2u   l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ power-down switch
Xpcm_t    vcm    vcm   vt     vt   sg13_hv_pmos w=2u   l=20u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ 0.9 to 1.8 uA: settles in 2 us
Xpcm_b    vss    vss   vcm    vcm  sg13_hv_pmos w=2u   l=20u  ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   $ matched to the top one

* ---- power-down clamps ----
Xpd_bm    vbm    pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_bn    vbn    pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_cn    vcn    pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_sh    vbsh   pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_cm    vcm    pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpu_bp    vbp    pdb   avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpu_cp    vcp    pdb   avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* ---- channel B's clamps, on with pd or pd_b ----
Xpd_bnb   vbn_b  pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpd_cnb   vcn_b  pd    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xpu_cpb   vcp_b  pdb   avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xcb_bn    vbn_b  pd_b  vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xcb_cn    vcn_b  pd_b  vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xcb_cp    vcp_b  pdb_b avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends bias_gen
