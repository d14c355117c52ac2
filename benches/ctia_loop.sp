dhow-ramp CTIA loop gain: reset and integrating loops at vdet 0.8 and 1.4 V
* ------------------------------------------------------------------------------------------
* ctia_loop.sp : CTIA loop phase margin by double injection
* ------------------------------------------------------------------------------------------
.param csel=3
.include spice/ctia_amp.spice
.include spice/ctia_net.spice
.include spice/ctia_core.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------------------------------------
* one loop: supply, bias, detector, core and its loads
* ------------------------------------------------------------------------------------------
* The loop is broken between out (amplifier side) and fb. A bench-only 1e15 H inductor from fb
* to g holds the reset operating point when rst is open. It must be this large: at 1 Hz a 1 TH
* inductor still couples as much of fb into g as Cf does through the detector's 1 GOhm.
.subckt loop_rig out fb vdet_v=1.0 rst_on=1
Vavdd avdd_s 0 {vdd}
Ravdd avdd_s avdd 1

* 1 uA through a PMOS mirror on the analog supply
Iref mref 0 1u
Xmref mref mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vpwd pd_s 0 0
Rpwd pd_s pd 1k
Vpwdb pdb_s 0 {vdd}
Rpwdb pdb_s pdb 1k
Xbias avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd 0 vcp_b vcn_b vbn_b bias_gen

* detector bias and photodiode (no photocurrent): 2 pF, 1 GOhm
Vdet vdet_s 0 {vdet_v}
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Cdiode vdet din 2p
Rdiode vdet din 1g

* switch gates at avdd levels
Vs0  s0_s 0  {vdd*(csel==0)}
Rs0  s0_s sel0 1k
Vs1  s1_s 0  {vdd*(csel==1)}
Rs1  s1_s sel1 1k
Vs2  s2_s 0  {vdd*(csel==2)}
Rs2  s2_s sel2 1k
Vs3  s3_s 0  {vdd*(csel==3)}
Rs3  s3_s sel3 1k
Vs0b s0b_s 0 {vdd*(csel!=0)}
Rs0b s0b_s sel0b 1k
Vs1b s1b_s 0 {vdd*(csel!=1)}
Rs1b s1b_s sel1b 1k
Vs2b s2b_s 0 {vdd*(csel!=2)}
Rs2b s2b_s sel2b 1k
Vs3b s3b_s 0 {vdd*(csel!=3)}
Rs3b s3b_s sel3b 1k
Vrst  rst_s  0 {vdd*rst_on}
Rrst  rst_s  rst  1k
Vrstb rstb_s 0 {vdd*(1-rst_on)}
Rrstb rstb_s rstb 1k
Vdrst  drst_s  0 {vdd*rst_on}
Rdrst  drst_s  drst  1k
Vdrstb drstb_s 0 {vdd*(1-rst_on)}
Rdrstb drstb_s drstb 1k

Xcore avdd 0 din vdet g out fb vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst rstb drst drstb ctia_core
Lhold fb g 1e15

* the hold capacitors in track: 0.2 pF each to the hold amplifier's input near avdd/2
Xcs_r out cs_n cap_cmim w=11.55u l=11.55u
Xcs_e out cs_n cap_cmim w=11.55u l=11.55u
Vcs cs_s 0 {vdd/2}
Rcs cs_s cs_n 100
.ends loop_rig

* ------------------------------------------------------------------------------------------
* the four loops, each broken out -> fb
* ------------------------------------------------------------------------------------------
Xreset_v08 out_reset_v08 fb_reset_v08 loop_rig vdet_v=0.8 rst_on=1
Vinj_reset_v08 fb_reset_v08 out_reset_v08 dc 0 ac 1
Iinj_reset_v08 0 out_reset_v08 dc 0 ac 0

Xreset_v14 out_reset_v14 fb_reset_v14 loop_rig vdet_v=1.4 rst_on=1
Vinj_reset_v14 fb_reset_v14 out_reset_v14 dc 0 ac 1
Iinj_reset_v14 0 out_reset_v14 dc 0 ac 0

Xint_v08 out_int_v08 fb_int_v08 loop_rig vdet_v=0.8 rst_on=0
Vinj_int_v08 fb_int_v08 out_int_v08 dc 0 ac 1
Iinj_int_v08 0 out_int_v08 dc 0 ac 0

Xint_v14 out_int_v14 fb_int_v14 loop_rig vdet_v=1.4 rst_on=0
Vinj_int_v14 fb_int_v14 out_int_v14 dc 0 ac 1
Iinj_int_v14 0 out_int_v14 dc 0 ac 0

.save v(out_reset_v08) v(fb_reset_v08) i(vinj_reset_v08) v(out_reset_v14) v(fb_reset_v14)
+ i(vinj_reset_v14) v(out_int_v08) v(fb_int_v08) i(vinj_int_v08) v(out_int_v14) v(fb_int_v14)
+ i(vinj_int_v14)

.control
* operating points against the reset state at the same vdet
op
let op_r08 = v(out_reset_v08)
let op_r14 = v(out_reset_v14)
let err_r08 = 0
let err_r14 = 0
let err_i08 = 1000*abs(v(out_int_v08) - op_r08)
let err_i14 = 1000*abs(v(out_int_v14) - op_r14)
echo "out_reset_v08_v = $&op_r08"
echo "out_reset_v14_v = $&op_r14"
echo "op_err_reset_v08_mv = $&err_r08"
echo "op_err_reset_v14_mv = $&err_r14"
echo "op_err_int_v08_mv = $&err_i08"
echo "op_err_int_v14_mv = $&err_i14"

* run 1: voltage injection
ac dec 20 1 10g

* run 2: current injection
alter @vinj_reset_v08[acmag]=0
alter @vinj_reset_v14[acmag]=0
alter @vinj_int_v08[acmag]=0
alter @vinj_int_v14[acmag]=0
alter @iinj_reset_v08[acmag]=1
alter @iinj_reset_v14[acmag]=1
alter @iinj_int_v08[acmag]=1
alter @iinj_int_v14[acmag]=1
ac dec 20 1 10g

set wr_singlescale
set wr_vecnames
foreach label reset_v08 reset_v14 int_v08 int_v14
  let va1 = ac1.v(out_$label)
  let vb1 = ac1.v(fb_$label)
  let is2 = -i(vinj_$label)
  wrdata loop_{$label}.txt va1 vb1 is2

  * closed-loop time constant from the first unity crossing of the return ratio
  let tv = -va1/vb1
  let ti = -(is2 - 1)/is2
  let tmag = mag((tv*ti - 1)/(tv + ti + 2))
  let npts = length(tmag)
  let k = 1
  let fc = 0
  while k < npts
    if tmag[k] < 1
      if tmag[k-1] >= 1
        let w = (ln(tmag[k-1]))/(ln(tmag[k-1]) - ln(tmag[k]))
        let fc = exp(ln(frequency[k-1]) + w*(ln(frequency[k]) - ln(frequency[k-1])))
        let fc = real(fc)
        let k = npts
      end
    end
    let k = k + 1
  end
  let fc_{$label} = fc
end
if fc_int_v08 > 0
  if fc_int_v14 > 0
    let tau_int = 1e9/(2*pi*min(fc_int_v08, fc_int_v14))
    echo "tau_int_ns = $&tau_int"
  end
end
.endc
.end
