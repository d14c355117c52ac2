* ------------------------------------------------------------------------------------------
* dhow_ramp.spice : analog top of the photodiode readout channel
* ------------------------------------------------------------------------------------------
.include ctia_amp.spice
.include ctia_net.spice
.include ctia_core.spice
.include sh_amp.spice
.include sh_gates.spice
.include sh_pair.spice
.include sh_hold.spice
.include bias_gen.spice
.include dvdd_ok.spice
.include lvlshift.spice

* ------------------------------------------------------------------------------------------
* avdd-domain gates for the safe decode and the csel decode
* ------------------------------------------------------------------------------------------
* Minimum-length thick-oxide gates; each drives one shifter-sized load (under 200 fF).
.subckt dhow_inv avdd vss a y
Xmp y a avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u    $ 2:1 for equal edges
Xmn y a vss vss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends dhow_inv

.subckt dhow_nor2 avdd vss a b y
Xmpa mid a avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ stacked: twice the inverter
Xmpb y b mid avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmna y a vss vss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xmnb y b vss vss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends dhow_nor2

* ------------------------------------------------------------------------------------------
* safe-high control: inverted shifter read at yb, OR safe
* ------------------------------------------------------------------------------------------
* The shifter's safe input forces its y low. Fed with the command inverted and read at yb, it
* holds pd, rst and drst on while safe is high, and its latch keeps them on after safe falls
* until dvdd can drive the pull-down that turns them off: dvdd_ok trips 60 to 190 mV of dvdd
* below the level at which a shifter switches. The OR with safe keeps rstb a gate delay ahead
* of rst, as the reset dummies are timed.
.subckt dhow_safe_on dvdd avdd vss a safe on off
Xin_p an a dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the shifter's input inverter
Xin_n an a vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xls dvdd avdd vss an safe yn y lvlshift
Xnor avdd vss y safe off dhow_nor2
Xinv avdd vss off on dhow_inv
.ends dhow_safe_on

* ------------------------------------------------------------------------------------------
* csel decode: two shifted bits to one-hot selects and their complements
* ------------------------------------------------------------------------------------------
.subckt dhow_csel avdd vss c0_h c0_hb c1_h c1_hb sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
Xdec0 avdd vss c1_h  c0_h  sel0 dhow_nor2
Xdec1 avdd vss c1_h  c0_hb sel1 dhow_nor2
Xdec2 avdd vss c1_hb c0_h  sel2 dhow_nor2
Xdec3 avdd vss c1_hb c0_hb sel3 dhow_nor2
Xsb0 avdd vss sel0 sel0b dhow_inv
Xsb1 avdd vss sel1 sel1b dhow_inv
Xsb2 avdd vss sel2 sel2b dhow_inv
Xsb3 avdd vss sel3 sel3b dhow_inv
.ends dhow_csel

* ------------------------------------------------------------------------------------------
* analog core: both channels and the shared hold amplifier, from avdd-level commands
* ------------------------------------------------------------------------------------------
* Every block of the signal path with the gates that make its lines: B's reset gating, the csel
* decodes, the bias, the two CTIAs, the two pairs and the hold stage, and the wire loads between
* them. Its commands are the shifters' avdd-level outputs and complements. With pd_b high (single
* mode, or power-down) channel B's bias branches are cut and its CTIA is held in reset: rst and
* drst of core B are on while either the shared rst/drst or pd_b is, so drst holds din_b at vdet
* and din_b cannot drift with B's photocurrent or leakage; its S/H pair is left with every switch
* open by the sequencer.
.subckt dhow_core avdd vss din vdet ibias vout din_b pd_h pd_hb pd_b_h pd_b_hb rst_h rst_hb
+ drst_h drst_hb c0_h c0_hb c1_h c1_hb cb0_h cb0_hb cb1_h cb1_hb top_r_h top_r_hb in_r_h in_r_hb
+ out_r_h out_r_hb top_e_h top_e_hb in_e_h in_e_hb out_e_h out_e_hb az_h az_hb top_r_b_h top_r_b_hb
+ in_r_b_h in_r_b_hb out_r_b_h out_r_b_hb top_e_b_h top_e_b_hb in_e_b_h in_e_b_hb out_e_b_h out_e_b_hb

* channel B's reset: the shared command OR pd_b, complement first as the reset dummies are timed
Xrst_bn  avdd vss rst_h  pd_b_h rst_b_hb  dhow_nor2
Xrst_bi  avdd vss rst_b_hb rst_b_h dhow_inv
Xdrst_bn avdd vss drst_h pd_b_h drst_b_hb dhow_nor2
Xdrst_bi avdd vss drst_b_hb drst_b_h dhow_inv

* csel decodes, one-hot
Xdec   avdd vss c0_h  c0_hb  c1_h  c1_hb  sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b dhow_csel
Xdec_b avdd vss cb0_h cb0_hb cb1_h cb1_hb selb0 selb1 selb2 selb3 selb0b selb1b selb2b selb3b dhow_csel

* bias: each CTIA's load and cascode lines from its own branches
Xbias avdd vss ibias pd_h pd_hb vbp vcp vcn vbn vbsh vcm pd_b_h pd_b_hb vcp_b vcn_b vbn_b bias_gen

* CTIAs, out joined to fb here
Xctia avdd vss din vdet g out out vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst_h rst_hb drst_h drst_hb ctia_core
Xctia_b avdd vss din_b vdet g_b out_b out_b vbp vcp_b vcn_b vbn_b selb0 selb1 selb2 selb3
+ selb0b selb1b selb2b selb3b rst_b_h rst_b_hb drst_b_h drst_b_hb ctia_core

* sample-and-hold: two pairs on one hold amplifier, its output joined to its switches' side vo
* here; vout is the pin, behind the hold stage's output switch
Xsh_a avdd vss out inn vo top_r_h top_r_hb in_r_h in_r_hb out_r_h out_r_hb top_e_h top_e_hb
+ in_e_h in_e_hb out_e_h out_e_hb ok_a free_a sh_pair
Xsh_b avdd vss out_b inn vo top_r_b_h top_r_b_hb in_r_b_h in_r_b_hb out_r_b_h out_r_b_hb
+ top_e_b_h top_e_b_hb in_e_b_h in_e_b_hb out_e_b_h out_e_b_hb ok_b free_b sh_pair
Xhold avdd vss vcm inn vo vo vout vbsh pd_h pd_hb az_h az_hb in_e_h in_e_hb free_a free_b ok_a ok_b
+ sh_hold

* wire loads between blocks
* Channel A's lines as before; B's lines run as far to the other side of the hold stage. The
* shared rst/drst commands now reach core B's gates too.
Xw_rst    rst_h    vss cparasitic c=40f    $ across core A to its switch pair and channel B's gate
Xw_drst   drst_h   vss cparasitic c=40f
Xw_rst_b  rst_b_h  vss cparasitic c=30f    $ across core B
Xw_drst_b drst_b_h vss cparasitic c=30f
Xw_pd     pd_h     vss cparasitic c=40f    $ to bias_gen and the hold stage
Xw_pd_b   pd_b_h   vss cparasitic c=30f    $ to bias_gen and channel B's reset gates
Xw_vbn    vbn      vss cparasitic c=20f
Xw_vbn_b  vbn_b    vss cparasitic c=20f
Xw_vcn_b  vcn_b    vss cparasitic c=20f
Xw_vcp_b  vcp_b    vss cparasitic c=20f
Xw_vbsh   vbsh     vss cparasitic c=20f
Xw_vcm    vcm      vss cparasitic c=20f
Xw_ok_a   ok_a     vss cparasitic c=10f    $ interlock lines between the hold stage and each pair
Xw_ok_b   ok_b     vss cparasitic c=10f
Xw_free_a free_a   vss cparasitic c=10f
Xw_free_b free_b   vss cparasitic c=10f
Xw_out_b  out_b    vss cparasitic c=15f    $ core B's output to its pair
Xw_vout   vout     vss cparasitic c=50f    $ to the pin
.ends dhow_core

* ------------------------------------------------------------------------------------------
* analog top: supply watch, 21 shifters and the core
* ------------------------------------------------------------------------------------------
* Channel B's pins follow channel A's.
.subckt dhow_ramp avdd dvdd vss din vdet ibias vout csel0 csel1 pd rst drst top_r in_r out_r
+ top_e in_e out_e az din_b csel_b0 csel_b1 pd_b top_r_b in_r_b out_r_b top_e_b in_e_b out_e_b

* supply watch
Xok avdd vss dvdd safe dvdd_ok

* shifters whose safe level is on
Xpd   dvdd avdd vss pd   safe pd_h   pd_hb   dhow_safe_on
Xpd_b dvdd avdd vss pd_b safe pd_b_h pd_b_hb dhow_safe_on
Xrst  dvdd avdd vss rst  safe rst_h  rst_hb  dhow_safe_on
Xdrst dvdd avdd vss drst safe drst_h drst_hb dhow_safe_on

* shifters whose safe level is off, channel A
Xtop_r dvdd avdd vss top_r safe top_r_h top_r_hb lvlshift
Xin_r  dvdd avdd vss in_r  safe in_r_h  in_r_hb  lvlshift
Xout_r dvdd avdd vss out_r safe out_r_h out_r_hb lvlshift
Xtop_e dvdd avdd vss top_e safe top_e_h top_e_hb lvlshift
Xin_e  dvdd avdd vss in_e  safe in_e_h  in_e_hb  lvlshift
Xout_e dvdd avdd vss out_e safe out_e_h out_e_hb lvlshift
Xaz    dvdd avdd vss az    safe az_h    az_hb    lvlshift
Xcs0   dvdd avdd vss csel0 safe c0_h    c0_hb    lvlshift
Xcs1   dvdd avdd vss csel1 safe c1_h    c1_hb    lvlshift

* shifters whose safe level is off, channel B
Xtop_r_b dvdd avdd vss top_r_b safe top_r_b_h top_r_b_hb lvlshift
Xin_r_b  dvdd avdd vss in_r_b  safe in_r_b_h  in_r_b_hb  lvlshift
Xout_r_b dvdd avdd vss out_r_b safe out_r_b_h out_r_b_hb lvlshift
Xtop_e_b dvdd avdd vss top_e_b safe top_e_b_h top_e_b_hb lvlshift
Xin_e_b  dvdd avdd vss in_e_b  safe in_e_b_h  in_e_b_hb  lvlshift
Xout_e_b dvdd avdd vss out_e_b safe out_e_b_h out_e_b_hb lvlshift
Xcs_b0   dvdd avdd vss csel_b0 safe cb0_h     cb0_hb     lvlshift
Xcs_b1   dvdd avdd vss csel_b1 safe cb1_h     cb1_hb     lvlshift

* core
Xcore avdd vss din vdet ibias vout din_b pd_h pd_hb pd_b_h pd_b_hb rst_h rst_hb drst_h drst_hb
+ c0_h c0_hb c1_h c1_hb cb0_h cb0_hb cb1_h cb1_hb top_r_h top_r_hb in_r_h in_r_hb out_r_h out_r_hb
+ top_e_h top_e_hb in_e_h in_e_hb out_e_h out_e_hb az_h az_hb top_r_b_h top_r_b_hb in_r_b_h
+ in_r_b_hb out_r_b_h out_r_b_hb top_e_b_h top_e_b_hb in_e_b_h in_e_b_hb out_e_b_h out_e_b_hb
+ dhow_core
.ends dhow_ramp
