dhow-ramp CTIA amplifier input noise with its bias generator
* ------------------------------------------------------------------------------------------
* ctia_noise.sp : CTIA amplifier input-referred noise at 1 kHz
* ------------------------------------------------------------------------------------------
.include spice/ctia_amp.spice
.include spice/bias_gen.spice

* supply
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

* amplifier at its reset operating point
* Bench-only DC path: 1 TH from out to g sets the operating point and is open at every analysed
* frequency; the input is coupled in through 1 F, so the gain is v(out)/v(vin).
Xamp avdd 0 g out vbp vcp vcn vbn ctia_amp
Lhold out g 1T
Vin vin 0 dc 0 ac 1
Cin vin g 1

* the channel's load on out: feedback bank and hold capacitors, about 1 pF
Xcl out cl_n cap_cmim w=25.82u l=25.82u
Vcl cl_n 0 {vdd/2}


.control
op
let gm_op = v(g)
echo "g_op_v = $&gm_op"
noise v(out) vin dec 20 10 1meg
setplot noise1
let vn = inoise_spectrum
let f = frequency
let k = 0
let npts = length(f)
let vn1k = 0
while k < npts
  if f[k] > 999
    if f[k] < 1001
      let vn1k = vn[k]*1e9
    end
  end
  let k = k + 1
end
if vn1k > 0
  echo "vn_1k_nv = $&vn1k"
end
let vn10k = vn[60]*1e9
echo "vn_10k_nv = $&vn10k"
.endc
.end
