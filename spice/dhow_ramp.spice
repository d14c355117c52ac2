* ------------------------------------------------------------------------------------------
* dhow_ramp.spice : analog top of the photodiode readout channel
* ------------------------------------------------------------------------------------------
.include ctia_amp.spice
.include ctia_net.spice
.include ctia_core.spice
.include sh_amp.spice
.include sh.spice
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
* analog top
* ------------------------------------------------------------------------------------------
.subckt dhow_ramp avdd dvdd vss din vdet ibias vout csel0 csel1 pd rst drst top_r in_r out_r
+ top_e in_e out_e az

* supply watch
Xok avdd vss dvdd safe dvdd_ok

* shifters whose safe level is on
Xpd   dvdd avdd vss pd   safe pd_h   pd_hb   dhow_safe_on
Xrst  dvdd avdd vss rst  safe rst_h  rst_hb  dhow_safe_on
Xdrst dvdd avdd vss drst safe drst_h drst_hb dhow_safe_on

* shifters whose safe level is off
Xtop_r dvdd avdd vss top_r safe top_r_h top_r_hb lvlshift
Xin_r  dvdd avdd vss in_r  safe in_r_h  in_r_hb  lvlshift
Xout_r dvdd avdd vss out_r safe out_r_h out_r_hb lvlshift
Xtop_e dvdd avdd vss top_e safe top_e_h top_e_hb lvlshift
Xin_e  dvdd avdd vss in_e  safe in_e_h  in_e_hb  lvlshift
Xout_e dvdd avdd vss out_e safe out_e_h out_e_hb lvlshift
Xaz    dvdd avdd vss az    safe az_h    az_hb    lvlshift
Xcs0   dvdd avdd vss csel0 safe c0_h    c0_hb    lvlshift
Xcs1   dvdd avdd vss csel1 safe c1_h    c1_hb    lvlshift

* csel decode, one-hot
Xdec0 avdd vss c1_h  c0_h  sel0 dhow_nor2
Xdec1 avdd vss c1_h  c0_hb sel1 dhow_nor2
Xdec2 avdd vss c1_hb c0_h  sel2 dhow_nor2
Xdec3 avdd vss c1_hb c0_hb sel3 dhow_nor2
Xsb0 avdd vss sel0 sel0b dhow_inv
Xsb1 avdd vss sel1 sel1b dhow_inv
Xsb2 avdd vss sel2 sel2b dhow_inv
Xsb3 avdd vss sel3 sel3b dhow_inv

* bias
Xbias avdd vss ibias pd_h pd_hb vbp vcp vcn vbn vbsh vcm bias_gen

* CTIA, out joined to fb here
Xctia avdd vss din vdet g out out vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst_h rst_hb drst_h drst_hb ctia_core

* sample-and-hold
Xsh avdd vss out vcm vout vbsh pd_h pd_hb top_r_h top_r_hb in_r_h in_r_hb out_r_h out_r_hb
+ top_e_h top_e_hb in_e_h in_e_hb out_e_h out_e_hb az_h az_hb sh

* wire loads between blocks
Xw_rst  rst_h  vss cparasitic c=30f    $ across the core to both switch pairs
Xw_drst drst_h vss cparasitic c=30f
Xw_pd   pd_h   vss cparasitic c=40f    $ to bias_gen and sh
Xw_vbn  vbn    vss cparasitic c=20f
Xw_vbsh vbsh   vss cparasitic c=20f
Xw_vcm  vcm    vss cparasitic c=20f
Xw_vout vout   vss cparasitic c=50f    $ to the pin
.ends dhow_ramp
