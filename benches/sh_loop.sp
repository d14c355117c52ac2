* ------------------------------------------------------------
* sh_loop.sp : hold amplifier loop gain, idle and read
* ------------------------------------------------------------

* Double injection between the amplifier output aout and vout, with both pairs
* on inn and vout. Each loop has its own supply and bias and is solved alone
* (see the operating point below). The read loop has no DC path to inn,
* so a bench-only 1 GOhm resistor from vout holds it. The switch leakage at
* inn (2.0 pA at ff_hot, from both pairs) drops 2.0 mV across it, and its
* conductance is 1/3400 of the Cs admittance at the crossover. With 1 TOhm the leakage
* sets the read loop below 10 Hz (57 deg of lead at 1 Hz, ff_hot); an inductor
* resonates with Cs inside the sweep.
* The held capacitors (Cs_e of pair a, both of pair b) float on both plates,
* and vcmh floats with hold off; they leave the operating point unsolved, so
* 1e14 H inductors hold the top plates and vcmh at vcm and the input plates at
* the vin level they last tracked.
* ------------------------------------------------------------
.include spice/sh_pair.spice
.include spice/sh_hold.spice
.include spice/sh_gates.spice
.include spice/sh_amp.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------
* idle: az, hold, top_*, in_* of both pairs on, unity gain
* ------------------------------------------------------------
Vsi    supi 0 {vdd}
Rsi    supi avddi 1
Vhi    hii 0 {vdd}
Rpdi   0 pdi 1k
Rpdbi  hii pdbi 1k
Irefi  mrefi 0 1u
Xmrefi mrefi mrefi avddi avddi sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmouti ibiasi mrefi avddi avddi sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbiasi avddi 0 ibiasi pdi pdbi vbpi vcpi vcni vbni vbshi vcmi avddi 0 vcpi_b vcni_b vbni_b bias_gen
Rvini  vsrci vini 300k
Cvini  vini 0 0.5p
Vvini  vsrci 0 2.4
Rvinbi vsrcbi vinbi 300k
Cvinbi vinbi 0 0.5p
Vvinbi vsrcbi 0 2.0

* switch commands: on = hii, off = 0
Rgoni  hii  on_i   1k
Rgofi  0    off_i  1k

Xpai   avddi 0 vini  inni b_idle on_i off_i on_i off_i off_i on_i on_i off_i on_i off_i off_i on_i
+ oka_i fra_i sh_pair
Xpbi   avddi 0 vinbi inni b_idle on_i off_i on_i off_i off_i on_i on_i off_i on_i off_i off_i on_i
+ okb_i frb_i sh_pair
Xholdi avddi 0 vcmi inni a_idle b_idle pin_i vbshi pdi pdbi on_i off_i on_i off_i fra_i frb_i oka_i
+ okb_i sh_hold
CLi    pin_i 0 10p
Vinj_idle b_idle a_idle dc 0 ac 1
Iinj_idle 0 a_idle dc 0 ac 0

* ------------------------------------------------------------
* read: pair a flipped (out_r, top_r on), Cs_e and pair b held (switches off)
* ------------------------------------------------------------
Vsr    supr 0 {vdd}
Rsr    supr avddr 1
Vhr    hir 0 {vdd}
Rpdr   0 pdr 1k
Rpdbr  hir pdbr 1k
Irefr  mrefr 0 1u
Xmrefr mrefr mrefr avddr avddr sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmoutr ibiasr mrefr avddr avddr sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbiasr avddr 0 ibiasr pdr pdbr vbpr vcpr vcnr vbnr vbshr vcmr avddr 0 vcpr_b vcnr_b vbnr_b bias_gen
Rvinr  vsrcr vinr 300k
Cvinr  vinr 0 0.5p
Vvinr  vsrcr 0 2.4
Rvinbr vsrcbr vinbr 300k
Cvinbr vinbr 0 0.5p
Vvinbr vsrcbr 0 2.0

* switch commands: on = hir, off = 0
Rgonr  hir  on_r   1k
Rgofr  0    off_r  1k

Xpar   avddr 0 vinr  innr b_read on_r off_r off_r on_r on_r off_r off_r on_r off_r on_r off_r on_r
+ oka_r fra_r sh_pair
Xpbr   avddr 0 vinbr innr b_read off_r on_r off_r on_r off_r on_r off_r on_r off_r on_r off_r on_r
+ okb_r frb_r sh_pair
Xholdr avddr 0 vcmr innr a_read b_read pin_r vbshr pdr pdbr off_r on_r off_r on_r fra_r frb_r oka_r
+ okb_r sh_hold
CLr    pin_r 0 10p
Vinj_read b_read a_read dc 0 ac 1
Iinj_read 0 a_read dc 0 ac 0
Rdcr   b_read innr 1e9
Lhter  vcmr  xpar.te   1e14
Lhper  vinr  xpar.pe   1e14
Lhtrb  vcmr  xpbr.tr   1e14
Lhteb  vcmr  xpbr.te   1e14
Lhprb  vinbr xpbr.pr   1e14
Lhpeb  vinbr xpbr.pe   1e14
Lhcmr  vcmr  xholdr.vcmh 1e14

* operating point
* The off switches of pair b leave nodes held only by leakage: the read loop's
* operating point failed gmin and source stepping at ff_hot, and both loops
* solved together failed at tt. 10 fS from every node to ground (rshunt) and
* one loop at a time, the other's sources at 0, settle it; rshunt moves vout
* by under 0.1 mV.
.options rshunt=1e14

.save v(a_idle) v(b_idle) v(a_read) v(b_read) i(vinj_idle) i(vinj_read)

.control
set wr_singlescale
set wr_vecnames
let vdd_v = @vsr[dc]
let iref_v = @irefr[dc]
let vin_v = @vvinr[dc]
let vinb_v = @vvinbr[dc]

* idle loop, read loop's sources at 0
alter @vsr[dc]=0
alter @vhr[dc]=0
alter @irefr[dc]=0
alter @vvinr[dc]=0
alter @vvinbr[dc]=0
op
echo "vout_idle_v = $&v(a_idle)"
echo "op_err_idle_mv = 0"
ac dec 20 1 10g
alter @vinj_idle[acmag]=0
alter @iinj_idle[acmag]=1
ac dec 20 1 10g
let va1 = ac1.v(a_idle)
let vb1 = ac1.v(b_idle)
let is2 = -i(vinj_idle)
wrdata loop_idle.txt va1 vb1 is2

* read loop, idle loop's sources at 0
alter @vsr[dc]=vdd_v
alter @vhr[dc]=vdd_v
alter @irefr[dc]=iref_v
alter @vvinr[dc]=vin_v
alter @vvinbr[dc]=vinb_v
alter @vsi[dc]=0
alter @vhi[dc]=0
alter @irefi[dc]=0
alter @vvini[dc]=0
alter @vvinbi[dc]=0
op
let err_read = abs(v(a_read) - op1.v(a_idle))*1000
echo "op_err_read_mv = $&err_read"
ac dec 20 1 10g
alter @vinj_read[acmag]=0
alter @iinj_read[acmag]=1
ac dec 20 1 10g
let va1 = ac3.v(a_read)
let vb1 = ac3.v(b_read)
let is2 = -i(vinj_read)
wrdata loop_read.txt va1 vb1 is2
.endc
.end
