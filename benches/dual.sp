dhow-ramp dual mode: both channels at full scale, then channel A alone
* ------------------------------------------------------------------------------------------
* dual.sp : one dual conversion, then one single conversion, the sequencer replayed
* ------------------------------------------------------------------------------------------
* dual is high from the start, so both channels wake together and the first conversion reads
* A reset, A end, B reset, B end. dual drops during its reads (21.2 us), so after them the
* sequencer cuts B's branches and waits a wake (8 us) before the second conversion, channel A's
* alone. Each channel's gain in the dual conversion is
* compared with the channel's single-mode gain, channel A's in the second conversion: the two
* cores are the same drawn netlist on equal bias branches, and channel B has no single mode.
* The sequencer's outputs are replayed from build/rtl/replay/dual_drop.inc (rig.inc's stimulus
* 1; make rtl, rtl/dhow_seq_record.sv with en at 2 us, dual dropped at 21.2 us), so this deck's
* en, dual and tint must stay as the recording has them. The model bench runs this deck as its
* transistor run at csel 0 and 3, where the dual-mode rows read.
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param dual=1 stimulus=1                         $ after rig.inc: the last .param holds
.param t_rel={t_en + 0.25u + t_wake}            $ first reset release
.param t_stop={t_rel + 23.4u + t_wake + 16.6u + 0.35u}   $ dual, wake, single, next release

.save time v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h)
+ v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd)
+ v(csel_n) v(cselb_n) v(xdut.xcore.xhold.g_az) v(xdut.xcore.xsh_a.g_or) v(xdut.xcore.xsh_a.g_oe) v(xdut.xcore.xsh_a.g_ir)
+ v(xdut.xcore.xsh_a.g_ie) v(xdut.xcore.xsh_b.g_or) v(xdut.xcore.xsh_b.g_oe) v(xdut.xcore.xsh_b.g_ir) v(xdut.xcore.xsh_b.g_ie)

.tran 2n {t_stop} 0 50n uic

.control
* rig.inc's reltol 1e-5 holds while the supplies come up; from 1.5 us the configuration's 1e-4
* and a truncation-error tolerance of 15 (7 by default), as benches/rig.inc says
stop when time > 1.5u
run
delete all
option reltol=1e-4 trtol=15
resume
set wr_singlescale
set wr_vecnames
wrdata dual.txt v(vout) v(xdut.rst_h) v(xdut.xcore.rst_b_h) v(held0) v(held1) v(held2) v(xdut.top_r_h) v(xdut.top_e_h) v(xdut.top_r_b_h) v(xdut.top_e_b_h) v(xdut.xcore.out) v(xdut.xcore.out_b) i(vmeas) i(vmeas_b) i(vavdd) v(csel_n) v(cselb_n) v(xdut.xcore.xhold.g_az) v(xdut.xcore.xsh_a.g_or) v(xdut.xcore.xsh_a.g_oe) v(xdut.xcore.xsh_a.g_ir) v(xdut.xcore.xsh_a.g_ie) v(xdut.xcore.xsh_b.g_or) v(xdut.xcore.xsh_b.g_oe) v(xdut.xcore.xsh_b.g_ir) v(xdut.xcore.xsh_b.g_ie)
.endc
.end
