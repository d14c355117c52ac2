dhow-ramp CTIA input noise with a detector: integrating state at one setting
* ------------------------------------------------------------------------------------------
* detector_noise.sp : CTIA noise at 1 kHz with the detector on din
* ------------------------------------------------------------------------------------------
.param csel=0
.param cdet=2p
.param vdet_v=1.0
.include spice/ctia_amp.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------------------------------------
* one amplifier with its bias generator, fed as in ctia_noise
* ------------------------------------------------------------------------------------------
.subckt amp_rig g out
Vavdd avdd_s 0 {vdd}
Ravdd avdd_s avdd 1

* 1 uA through a PMOS mirror on the analog supply
* Long devices keep the bench's own mirror quiet: its current noise is copied 20 times into the load.
Iref mref 0 1u
Xmref mref mref avdd avdd sg13_hv_pmos w=4u l=40u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmout ibias mref avdd avdd sg13_hv_pmos w=4u l=40u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* enabled
Vpwd pd_s 0 0
Rpwd pd_s pd 1k
Vpwdb pdb_s 0 {vdd}
Rpwdb pdb_s pdb 1k
Xbias avdd 0 ibias pd pdb vbp vcp vcn vbn vbsh vcm avdd 0 vcp_b vcn_b vbn_b bias_gen

Xamp avdd 0 g out vbp vcp vcn vbn ctia_amp
.ends amp_rig

* ------------------------------------------------------------------------------------------
* the CTIA integrating: Cf at the setting, Cdec, the detector
* ------------------------------------------------------------------------------------------
* No switch is in the path: the kit's fully-on thick-oxide NMOS makes negative thermal noise.
* Bench-only DC path: 1e15 H from out to g holds the reset operating point and is open at every
* analysed frequency (at 10 Hz it is 6e16 Ohm against Cf's 6e10).
Xint g out amp_rig
Lhold out g 1e15

* Cf: 1, 2, 4 or 8 units of 0.25 pF, top plates on out; bench-only markers of csel and Cf
.param cf_nom={0.25p*pow(2, csel)}
Vcsel csel_n 0 {csel}
Rcsel csel_n 0 1meg
Vcf cf_n 0 {cf_nom*1e12}
Rcf cf_n 0 1meg
Xcf0 out din cap_cmim w=12.91u l=12.91u
.if (csel >= 1)
Xcf1 out din cap_cmim w=12.91u l=12.91u
.endif
.if (csel >= 2)
Xcf2 out din cap_cmim w=12.91u l=12.91u
Xcf3 out din cap_cmim w=12.91u l=12.91u
.endif
.if (csel >= 3)
Xcf4 out din cap_cmim w=12.91u l=12.91u
Xcf5 out din cap_cmim w=12.91u l=12.91u
Xcf6 out din cap_cmim w=12.91u l=12.91u
Xcf7 out din cap_cmim w=12.91u l=12.91u
.endif

* Cdec: 4 x 2.5 pF, top plates on g
Xcdec0 g din cap_cmim w=40.82u l=40.82u
Xcdec1 g din cap_cmim w=40.82u l=40.82u
Xcdec2 g din cap_cmim w=40.82u l=40.82u
Xcdec3 g din cap_cmim w=40.82u l=40.82u

* detector bias and photodiode: the photocurrent is the .noise input
Vdet vdet_s 0 {vdet_v}
Rdet vdet_s vdet 1k
Cdet_dec vdet 0 100p
Iph vdet din dc 0 ac 1
Cpd vdet din {cdet}
Rpd vdet din 1g

* the hold capacitors in track: 0.2 pF each to the hold amplifier's input near avdd/2
Xcs_r out cs_n cap_cmim w=11.55u l=11.55u
Xcs_e out cs_n cap_cmim w=11.55u l=11.55u
Vcs cs_s 0 {vdd/2}
Rcs cs_s cs_n 100

* ------------------------------------------------------------------------------------------
* the amplifier alone, as ctia_noise defines its input noise
* ------------------------------------------------------------------------------------------
* 1 TH from out to g sets the operating point; the input comes in through 1 F, and out carries
* about 1 pF, so the gain is v(amp_out)/v(vin).
Xalone amp_g amp_out amp_rig
Lhold_a amp_out amp_g 1T
Vin vin 0 dc 0 ac 1
Cin vin amp_g 1
Xcl amp_out cl_n cap_cmim w=25.82u l=25.82u
Vcl cl_n 0 {vdd/2}

.control
* operating point: the integrating CTIA must sit at the amplifier's own trip point
op
let out_op = v(out)
let op_err = 1000*abs(v(out) - v(amp_out))
let din_err = 1000*abs(v(din) - v(vdet))
let cf_nom_pf = v(cf_n)
echo "out_op_v = $&out_op"
echo "op_err_mv = $&op_err"
echo "din_err_mv = $&din_err"

* output noise and its input-referred current, the photocurrent as input
noise v(out) iph dec 20 10 1meg
setplot noise1
let onoise_det = onoise_spectrum
let inoise_det = inoise_spectrum

* the amplifier's own input noise
* (each noise run makes two plots: spectrum, then integral)
noise v(amp_out) vin dec 20 10 1meg
setplot noise3
let onoise_amp = onoise_spectrum
let inoise_amp = inoise_spectrum

* the point at 1 kHz
let f = frequency
let npts = length(f)
let k = 0
let at1k = -1
while k < npts
  if f[k] > 999
    if f[k] < 1001
      let at1k = k
    end
  end
  let k = k + 1
end

* Cf seen from the transimpedance at 1 kHz: within 25% of the setting's, as the corners move
* cap_cmim 10% and the loop's finite gain takes up to 8%
let ok = 0
if at1k >= 0
  let zt = noise1.onoise_det[at1k]/noise1.inoise_det[at1k]
  let cf_pf = 1e12/(2*pi*1000*zt)
  let cf_off = abs(cf_pf/op1.cf_nom_pf - 1)
  echo "cf_seen_pf = $&cf_pf"
  if op1.op_err < 1
    if op1.din_err < 1
      if cf_off < 0.25
        let ok = 1
      end
    end
  end
end

if ok > 0
  let out_uv = 1e6*noise1.onoise_det[at1k]
  let in_fa = 1e15*noise1.inoise_det[at1k]
  let vn_nv = 1e9*inoise_amp[at1k]
  let gain_1k = onoise_amp[at1k]/inoise_amp[at1k]
  echo "out_1k_uv = $&out_uv"
  echo "in_1k_fa = $&in_fa"
  echo "vn_1k_nv = $&vn_nv"
  echo "amp_gain_1k = $&gain_1k"
else
  echo "detector_noise: operating point, Cf or the 1 kHz point is off; no noise figure"
end
.endc
.end
