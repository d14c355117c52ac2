dhow-ramp model parameters: sample-and-hold reads at two pairs of levels
* ------------------------------------------------------------------------------------------
* model_sh.sp : two hold stages with bias_gen, one conversion's switch sequence
* ------------------------------------------------------------------------------------------
* Run by meas/model_bench.py after the corner's header, the cells' netlist and the levels
* v1a, v2a, v1b, v2b (V), so it includes no model or cell. Each copy is sh_hold with the pair
* that is read and a second pair on inn and vout whose switches stay open, as channel B's are in
* single mode. Copy a samples v1a as its reset level and v2a as its end level, copy b v1b and
* v2b; each drives 10 pF. The switches follow the sequencer's table at 100 ns a clock: reset
* sample at t_sr, end sample at t_se, the reads taken 10 clocks into each flip, as at the
* rising edges of held.
.param t_avdd=1u
.param t_pd=2u
.param t_sr=8u
.param t_se=10u
.param edge=5n

* supply, 1 uA mirrors, one bias_gen a copy
Vavdd avdd_s 0 pwl(0 0 {t_avdd} {vdd})
Ravdd avdd_s avdd 1
Iref mref 0 pwl(0 0 {t_avdd} 2u)
Xmref mref mref avdd avdd sg13_hv_pmos w=8u l=4u as=3.04p ad=3.04p ps=16.76u pd=16.76u
Xmouta ibias_a mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmoutb ibias_b mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbias_a avdd 0 ibias_a pd pdb vbp_a vcp_a vcn_a vbn_a vbsh_a vcm_a avdd 0 vcp_a_b vcn_a_b vbn_a_b bias_gen
Xbias_b avdd 0 ibias_b pd pdb vbp_b vcp_b vcn_b vbn_b vbsh_b vcm_b avdd 0 vcp_b_b vcn_b_b vbn_b_b bias_gen

* CTIA output levels through its closed-loop output resistance
Vin_a vin_a_s 0 pwl(0 0 {t_avdd} {v1a} {t_sr+200n} {v1a} {t_se-200n} {v2a})
Rin_a vin_a_s vin_a 1k
Vin_b vin_b_s 0 pwl(0 0 {t_avdd} {v1b} {t_sr+200n} {v1b} {t_se-200n} {v2b})
Rin_b vin_b_s vin_b 1k

* the idle pairs' channel, held in reset
Vin_i vin_i_s 0 pwl(0 0 {t_avdd} {v1a})
Rin_i vin_i_s vin_i 1k

* switch commands at avdd levels, each with its complement
Vpd     pd_s    0 pwl(0 0 {t_avdd} {vdd} {t_pd} {vdd} {t_pd+edge} 0)
Vpdb    pdb_s   0 pwl(0 0 {t_pd} 0 {t_pd+edge} {vdd})
Vaz     az_s    0 pwl(0 0 {t_avdd} {vdd} {t_se+300n} {vdd} {t_se+300n+edge} 0
+                     {t_se+2.7u} 0 {t_se+2.7u+edge} {vdd} {t_se+3.7u} {vdd} {t_se+3.7u+edge} 0
+                     {t_se+6.1u} 0 {t_se+6.1u+edge} {vdd})
Vazb    azb_s   0 pwl(0 0 {t_se+300n} 0 {t_se+300n+edge} {vdd}
+                     {t_se+2.7u} {vdd} {t_se+2.7u+edge} 0 {t_se+3.7u} 0 {t_se+3.7u+edge} {vdd}
+                     {t_se+6.1u} {vdd} {t_se+6.1u+edge} 0)
Vtop_e  top_e_s 0 pwl(0 0 {t_pd+100n} 0 {t_pd+100n+edge} {vdd} {t_se} {vdd} {t_se+edge} 0
+                     {t_se+3.9u} 0 {t_se+3.9u+edge} {vdd} {t_se+5.9u} {vdd} {t_se+5.9u+edge} 0)
Vtop_eb top_eb_s 0 pwl(0 0 {t_pd+100n} 0 {t_pd+100n+edge} 0)
Vin_e   in_e_s  0 pwl(0 0 {t_pd+200n} 0 {t_pd+200n+edge} {vdd} {t_se+100n} {vdd} {t_se+100n+edge} 0)
Vin_eb  in_eb_s 0 pwl(0 0 {t_pd+200n} 0 {t_pd+200n+edge} 0)
Vtop_r  top_r_s 0 pwl(0 0 {t_pd+300n} 0 {t_pd+300n+edge} {vdd} {t_sr} {vdd} {t_sr+edge} 0
+                     {t_se+500n} 0 {t_se+500n+edge} {vdd} {t_se+2.5u} {vdd} {t_se+2.5u+edge} 0)
Vtop_rb top_rb_s 0 pwl(0 0 {t_pd+300n} 0 {t_pd+300n+edge} 0)
Vin_r   in_r_s  0 pwl(0 0 {t_pd+400n} 0 {t_pd+400n+edge} {vdd} {t_sr+100n} {vdd} {t_sr+100n+edge} 0)
Vin_rb  in_rb_s 0 pwl(0 0 {t_pd+400n} 0 {t_pd+400n+edge} 0)
Vout_r  out_r_s 0 pwl(0 0 {t_se+400n} 0 {t_se+400n+edge} {vdd} {t_se+2.6u} {vdd} {t_se+2.6u+edge} 0)
Vout_rb out_rb_s 0 pwl(0 0 {t_avdd} {vdd} {t_se+400n} {vdd} {t_se+400n+edge} 0
+                     {t_se+2.6u} 0 {t_se+2.6u+edge} {vdd})
Vout_e  out_e_s 0 pwl(0 0 {t_se+3.8u} 0 {t_se+3.8u+edge} {vdd} {t_se+6.0u} {vdd} {t_se+6.0u+edge} 0)
Vout_eb out_eb_s 0 pwl(0 0 {t_avdd} {vdd} {t_se+3.8u} {vdd} {t_se+3.8u+edge} 0
+                     {t_se+6.0u} 0 {t_se+6.0u+edge} {vdd})
Voff    off_s   0 0
Voffb   offb_s  0 pwl(0 0 {t_avdd} {vdd})
Rpd     pd_s     pd     1k
Rpdb    pdb_s    pdb    1k
Raz     az_s     az     1k
Razb    azb_s    azb    1k
Rtop_e  top_e_s  top_e  1k
Rtop_eb top_eb_s top_eb 1k
Rin_e   in_e_s   in_e   1k
Rin_eb  in_eb_s  in_eb  1k
Rtop_r  top_r_s  top_r  1k
Rtop_rb top_rb_s top_rb 1k
Rin_r   in_r_s   in_r   1k
Rin_rb  in_rb_s  in_rb  1k
Rout_r  out_r_s  out_r  1k
Rout_rb out_rb_s out_rb 1k
Rout_e  out_e_s  out_e  1k
Rout_eb out_eb_s out_eb 1k
Roff    off_s    off    1k
Roffb   offb_s   offb   1k

* the two copies, each into 10 pF; hold is the read pair's in_e
Xhold_a avdd 0 vcm_a inn_a vo_a vo_a vout_a vbsh_a pd pdb az azb in_e in_eb free_ra free_ia
+ ok_ra ok_ia sh_hold
Xread_a avdd 0 vin_a inn_a vo_a top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb ok_ra free_ra sh_pair
Xidle_a avdd 0 vin_i inn_a vo_a off offb off offb off offb off offb off offb off offb
+ ok_ia free_ia sh_pair
Xhold_b avdd 0 vcm_b inn_b vo_b vo_b vout_b vbsh_b pd pdb az azb in_e in_eb free_rb free_ib
+ ok_rb ok_ib sh_hold
Xread_b avdd 0 vin_b inn_b vo_b top_r top_rb in_r in_rb out_r out_rb top_e top_eb
+ in_e in_eb out_e out_eb ok_rb free_rb sh_pair
Xidle_b avdd 0 vin_i inn_b vo_b off offb off offb off offb off offb off offb off offb
+ ok_ib free_ib sh_pair
Cload_a vout_a 0 10p
Cload_b vout_b 0 10p

.options klu
.save time v(vout_a) v(vout_b) v(pd) v(az) v(top_r) v(top_e)
.tran 2n {t_se+6.3u} 0 10n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_sh.txt v(vout_a) v(vout_b) v(pd) v(az) v(top_r) v(top_e)
.endc
.end
