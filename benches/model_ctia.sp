dhow-ramp model parameters: CTIA core wake, release, dark drift, ramp and floor
* ------------------------------------------------------------------------------------------
* model_ctia.sp : CTIA core with bias_gen, short transient for the model
* ------------------------------------------------------------------------------------------
* Run by meas/model_bench.py after the corner's header and the cells' netlist, so it includes
* no model or cell. Windows (each edge 10 ns):
*   0 .. 1 us        supplies and the 1 uA ramp up, pd on, rst and drst on
*   t_pd             pd released: the reset level settles (V_PD, V_RESET, TAU_WAKE)
*   t_rel            rst and drst released (STEPn)
*   t_rel .. t_on    no photocurrent: leakage drift (I_LEAK)
*   t_on .. t_big    full-scale current of the setting: slope and lag (CFn, TAUn)
*   t_big .. t_stop  ten times full scale: the output floor (V_LOW)
.param t_avdd=1u
.param t_pd=2u
.param t_rel=10u
.param t_on=13u
.param t_big=15u
.param t_stop=19u
.param edge=10n
.param cf_nom={0.25p*pow(2, csel)}
.param iph={1.2*cf_nom/10u}

* supply and 1 uA through a PMOS mirror on the analog supply
Vavdd avdd_s 0 pwl(0 0 {t_avdd} {vdd})
Ravdd avdd_s avdd 1
Iref mref 0 pwl(0 0 {t_avdd} 1u)
Xmref mref mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* power-down, as the shifters drive it
Vpwd pd_s 0 pwl(0 0 {t_avdd} {vdd} {t_pd} {vdd} {t_pd+edge} 0)
Rpwd pd_s pd 1k
Vpwdb pdb_s 0 pwl(0 0 {t_pd} 0 {t_pd+edge} {vdd})
Rpwdb pdb_s pdb 1k
Xbias avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd 0 vcp_b vcn_b vbn_b bias_gen

* detector bias and photodiode: current source, 2 pF, 1 GOhm
Vdet vdet_s 0 pwl(0 0 {t_avdd} 1.0)
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Iph vdet_s pd_a pwl(0 0 {t_on} 0 {t_on+edge} {iph} {t_big} {iph} {t_big+edge} {10*iph})
Cpd vdet_s pd_a 2p
Rpd vdet_s pd_a 1g
Vmeas pd_a din 0

* setting and reset gates at avdd levels
Vs0  s0_s 0  pwl(0 0 {t_avdd} {vdd*(csel==0)})
Rs0  s0_s sel0 1k
Vs1  s1_s 0  pwl(0 0 {t_avdd} {vdd*(csel==1)})
Rs1  s1_s sel1 1k
Vs2  s2_s 0  pwl(0 0 {t_avdd} {vdd*(csel==2)})
Rs2  s2_s sel2 1k
Vs3  s3_s 0  pwl(0 0 {t_avdd} {vdd*(csel==3)})
Rs3  s3_s sel3 1k
Vs0b s0b_s 0 pwl(0 0 {t_avdd} {vdd*(csel!=0)})
Rs0b s0b_s sel0b 1k
Vs1b s1b_s 0 pwl(0 0 {t_avdd} {vdd*(csel!=1)})
Rs1b s1b_s sel1b 1k
Vs2b s2b_s 0 pwl(0 0 {t_avdd} {vdd*(csel!=2)})
Rs2b s2b_s sel2b 1k
Vs3b s3b_s 0 pwl(0 0 {t_avdd} {vdd*(csel!=3)})
Rs3b s3b_s sel3b 1k
Vrst  rst_s  0 pwl(0 0 {t_avdd} {vdd} {t_rel} {vdd} {t_rel+edge} 0)
Rrst  rst_s  rst  1k
Vrstb rstb_s 0 pwl(0 0 {t_rel} 0 {t_rel+edge} {vdd})
Rrstb rstb_s rstb 1k
Vdrst  drst_s  0 pwl(0 0 {t_avdd} {vdd} {t_rel} {vdd} {t_rel+edge} 0)
Rdrst  drst_s  drst  1k
Vdrstb drstb_s 0 pwl(0 0 {t_rel} 0 {t_rel+edge} {vdd})
Rdrstb drstb_s drstb 1k

* the core, out joined to fb, loaded by one tracking hold capacitor on the S/H's virtual ground
Xcore avdd 0 din vdet g out out vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst rstb drst drstb ctia_core
Xcs out cs_n cap_cmim w=11.55u l=11.55u
Vcs cs_n 0 pwl(0 0 {t_avdd} {vdd/2})

.options klu
.save time v(out) v(pd) v(rst) i(vmeas)
.tran 2n {t_stop} 0 5n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_ctia.txt v(out) v(pd) v(rst) i(vmeas)
.endc
.end
