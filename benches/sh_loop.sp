* ------------------------------------------------------------
* sh_loop.sp : hold amplifier loop gain, idle and read
* ------------------------------------------------------------

* Double injection at the amplifier output. Each loop has its own supply and
* bias so the two injections of one run do not meet. The read loop has no DC
* path to inn, so a bench-only 1 GOhm resistor from vout holds it. Its
* conductance is 200 times the switch leakage at inn at ff_hot (5 pS, 1.4 pA,
* so 1.4 mV of drop) and 1/4000 of the Cs admittance at the crossover. With 1 TOhm
* the leakage sets the read loop below 10 Hz (57 deg of lead at 1 Hz, ff_hot);
* an inductor resonates with Cs inside the sweep.
* The held Cs_e floats on both plates, and vcmh floats with in_e off; they
* leave the operating point unsolved, so 1e14 H inductors hold the top plate
* and vcmh at vcm and the input plate at the vin level it last tracked.
* ------------------------------------------------------------
.include spice/sh.spice
.include spice/sh_amp.spice
.include spice/bias_gen.spice

* ------------------------------------------------------------
* idle: az, top_*, in_* on, unity gain with both Cs on inn
* ------------------------------------------------------------
Vsi    supi 0 {vdd}
Rsi    supi avddi 1
Vhi    hii 0 {vdd}
Rpdi   0 pdi 1k
Rpdbi  hii pdbi 1k
Irefi  mrefi 0 1u
Xmrefi mrefi mrefi avddi avddi sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmouti ibiasi mrefi avddi avddi sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbiasi avddi 0 ibiasi pdi pdbi vbpi vcpi vcni vbni vbshi vcmi bias_gen
Rvini  vsrci vini 300k
Cvini  vini 0 0.5p
Vvini  vsrci 0 2.4

* switch gates: on = hii, off = 0
Rg1i   hii  trg_i  1k
Rg2i   0    trgb_i 1k
Rg3i   hii  irg_i  1k
Rg4i   0    irgb_i 1k
Rg5i   0    org_i  1k
Rg6i   hii  orgb_i 1k
Rg7i   hii  teg_i  1k
Rg8i   0    tegb_i 1k
Rg9i   hii  ieg_i  1k
Rg10i  0    iegb_i 1k
Rg11i  0    oeg_i  1k
Rg12i  hii  oegb_i 1k
Rg13i  hii  azg_i  1k
Rg14i  0    azgb_i 1k

Xneti  avddi 0 vini vcmi vcmhi inni b_idle trg_i trgb_i irg_i irgb_i org_i orgb_i teg_i tegb_i
+ ieg_i iegb_i oeg_i oegb_i azg_i azgb_i sh_net
Xampi  avddi 0 vcmhi inni a_idle vbshi pdi pdbi sh_amp
CLi    b_idle 0 10p
Vinj_idle b_idle a_idle dc 0 ac 1
Iinj_idle 0 a_idle dc 0 ac 0

* ------------------------------------------------------------
* read: az off, out_r and top_r on, Cs_e held (all its switches off)
* ------------------------------------------------------------
Vsr    supr 0 {vdd}
Rsr    supr avddr 1
Vhr    hir 0 {vdd}
Rpdr   0 pdr 1k
Rpdbr  hir pdbr 1k
Irefr  mrefr 0 1u
Xmrefr mrefr mrefr avddr avddr sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xmoutr ibiasr mrefr avddr avddr sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xbiasr avddr 0 ibiasr pdr pdbr vbpr vcpr vcnr vbnr vbshr vcmr bias_gen
Rvinr  vsrcr vinr 300k
Cvinr  vinr 0 0.5p
Vvinr  vsrcr 0 2.4

* switch gates: on = hir, off = 0
Rg1r   hir  trg_r  1k
Rg2r   0    trgb_r 1k
Rg3r   0    irg_r  1k
Rg4r   hir  irgb_r 1k
Rg5r   hir  org_r  1k
Rg6r   0    orgb_r 1k
Rg7r   0    teg_r  1k
Rg8r   hir  tegb_r 1k
Rg9r   0    ieg_r  1k
Rg10r  hir  iegb_r 1k
Rg11r  0    oeg_r  1k
Rg12r  hir  oegb_r 1k
Rg13r  0    azg_r  1k
Rg14r  hir  azgb_r 1k

Xnetr  avddr 0 vinr vcmr vcmhr innr b_read trg_r trgb_r irg_r irgb_r org_r orgb_r teg_r tegb_r
+ ieg_r iegb_r oeg_r oegb_r azg_r azgb_r sh_net
Xampr  avddr 0 vcmhr innr a_read vbshr pdr pdbr sh_amp
CLr    b_read 0 10p
Vinj_read b_read a_read dc 0 ac 1
Iinj_read 0 a_read dc 0 ac 0
Rdcr   b_read innr 1e9
Lhter  vcmr xnetr.te 1e14
Lhper  vinr xnetr.pe 1e14
Lhcmr  vcmr vcmhr 1e14

.save v(a_idle) v(b_idle) v(a_read) v(b_read) i(vinj_idle) i(vinj_read)

.control
op
let err_read = abs(v(a_read) - v(a_idle))*1000
echo "vout_idle_v = $&v(a_idle)"
echo "op_err_idle_mv = 0"
echo "op_err_read_mv = $&err_read"

ac dec 20 1 10g
alter @vinj_idle[acmag]=0
alter @iinj_idle[acmag]=1
alter @vinj_read[acmag]=0
alter @iinj_read[acmag]=1
ac dec 20 1 10g

set wr_singlescale
set wr_vecnames
let va1 = ac1.v(a_idle)
let vb1 = ac1.v(b_idle)
let is2 = -i(vinj_idle)
wrdata loop_idle.txt va1 vb1 is2
let va1 = ac1.v(a_read)
let vb1 = ac1.v(b_read)
let is2 = -i(vinj_read)
wrdata loop_read.txt va1 vb1 is2
.endc
.end
