dhow-ramp power-on: bias lines settle after the analog supply ramp
* ------------------------------------------------------------------------------------------
* startup.sp : supply ramp with the channel enabled, bias settling
* ------------------------------------------------------------------------------------------
.param t_ramp=10u
.include spice/ctia_amp.spice
.include spice/ctia_net.spice
.include spice/ctia_core.spice
.include spice/sh_amp.spice
.include spice/bias_gen.spice

* Every source is at 0 V or 0 A at t = 0, so every node at 0 V is the operating point and the run
* starts from it (uic); ngspice's own search can't solve it, since the nodes between off switches
* have no conductance at zero bias.

* analog supply ramp through its source resistance
Vavdd avdd_s 0 pwl(0 0 {t_ramp} {vdd})
Ravdd avdd_s avdd 1

* 1 uA through a PMOS mirror on the ramping supply; the reference follows the supply
Iref mref 0 pwl(0 0 {t_ramp} 1u)
Xmref mref mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* enabled: pd low, pdb at the ramping supply, as the shifters would drive them
Vpwd pd_s 0 0
Rpwd pd_s pd 1k
Rpwdb avdd pdb 1k

Xbias avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd 0 vcp_b vcn_b vbn_b bias_gen

* CTIA in reset at csel 3 (its gates from avdd through 1k), detector bias and photodiode
Rrst  avdd rst   1k
Rrstb rstb 0     1k
Rdrst avdd drst  1k
Rdrstb drstb 0   1k
Rs3   avdd sel3  1k
Rs0b  avdd sel0b 1k
Rs1b  avdd sel1b 1k
Rs2b  avdd sel2b 1k
Rs0   sel0 0  1k
Rs1   sel1 0  1k
Rs2   sel2 0  1k
Rs3b  sel3b 0 1k
Vdet vdet_s 0 pwl(0 0 {t_ramp} 1.0)
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Cdiode vdet din 2p
Rdiode vdet din 1g
Xcore avdd 0 din vdet g out out vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b
+ rst rstb drst drstb ctia_core
Xcs_r out cs_n cap_cmim w=11.55u l=11.55u
Xcs_e out cs_n cap_cmim w=11.55u l=11.55u

* hold amplifier in unity gain on vcm, as in tracking, driving 10 pF
Xsh avdd 0 vcm cs_n cs_n vbsh pd pdb sh_amp
Cload cs_n 0 10p

.save v(avdd) v(vbp) v(vcp) v(vcn) v(vbn) v(vbsh) v(vcm) v(out)

.control
tran 10n 60u 0 20n uic

* supply at 90 %
let va = v(avdd)
let vfin = va[length(va)-1]
meas tran t90 when v(avdd)=0.9*vfin rise=1

* settling of each bias line to 1 % of its value at the end of the run
let n = length(time)
let t_last = 0
foreach node vbp vcp vcn vbn vbsh vcm
  let x = v($node)
  let xf = x[n-1]
  let k = n - 1
  let ts = -1
  while k > 0
    if abs(x[k] - xf) > 0.01*abs(xf)
      let ts = time[k+1]
      let k = 0
    end
    let k = k - 1
  end
  if ts > t_last
    let t_last = ts
  end
  echo "settle_$node = $&ts"
end
let t_bias = (t_last - t90)*1e6
echo "t_bias_us = $&t_bias"
let out_end = v(out)[n-1]
echo "out_end_v = $&out_end"
.endc
.end
