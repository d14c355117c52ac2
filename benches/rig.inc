* ------------------------------------------------------------------------------------------
* rig.inc : channel bench surroundings, the macro driven by the sequencer's recorded outputs
* ------------------------------------------------------------------------------------------
* rig_base.inc's supplies, detectors and settings, and the macro, driven by dhow_seq's outputs
* as rtl/dhow_seq_record.sv recorded them for the deck's stimulus (make rtl), en at 2 us in every
* one: by default dual low, the deck's tint, four conversions; the wake sweep's candidate counts;
* stimulus 1, dual from the start and dropped after the first end sample (benches/dual.sp);
* stimulus 2, dual throughout, three conversions at tint 0 (benches/crosstalk.sp).
* Each recorded output (node r_<name>, 0 or 1 V) is scaled to dvdd and driven through the same
* standard-cell buffer as in rig_cosim.inc, so the macro sees the cosimulated run's pins. A
* replay has no clock, so ngspice takes no time points for the clock's edges (design notes,
* section 10). Decks keep t_en = 2u, and set dual as their stimulus has it.
.include rig_base.inc

* reltol 1e-5 (the configuration's is 1e-4), Newton's current tolerance 10 pA (abstol, 1 pA by
* default) and 10 fS from every node to ground: with the second channel the supply ramp's first
* microsecond stopped with 'timestep too small' at avdd in some runs, by chance of the setting,
* the corner and the element order, as the dvdd_ok bench's trips did (design notes, sections 4
* and 10). Every deck that includes this file stops at 1.5 us, once avdd is up, and resumes at
* reltol 1e-4 and trtol 15, with time steps of at most 50 ns: at 1e-5 throughout, each control
* edge's passage through the buffers, shifters and switch gates took twice the points, and the
* CI's 30 minutes need the rest (the channel at tt, csel 0 read gain 0.977764 against 0.977852
* at trtol 7 and 20 ns, inl 0.0557% against 0.0558%). The shunts put 16 fA at most on a held
* 0.2 pF plate, under 1 uV over a conversion.
.options abstol=1e-11 rshunt=1e14 reltol=1e-5

.param stimulus=0
.if (stimulus == 1)
.include ../build/rtl/replay/dual_drop.inc
.elseif (stimulus == 2)
.include ../build/rtl/replay/dual_t0.inc
.elseif (wake_sweep == 50)
.include ../build/rtl/replay/wake_50.inc
.elseif (wake_sweep == 100)
.include ../build/rtl/replay/wake_100.inc
.elseif (tint == 1)
.include ../build/rtl/replay/single_t1.inc
.elseif (tint == 2)
.include ../build/rtl/replay/single_t2.inc
.elseif (tint == 3)
.include ../build/rtl/replay/single_t3.inc
.else
.include ../build/rtl/replay/single_t0.inc
.endif
.include replay.inc

* the macro, vout into 10 pF
Xdut avdd dvdd 0 din vdet ibias vout csel0 csel1 s_pd s_rst s_drst s_top_r s_in_r s_out_r
+ s_top_e s_in_e s_out_e s_az din_b csel_b0 csel_b1 s_pd_b s_top_r_b s_in_r_b s_out_r_b s_top_e_b
+ s_in_e_b s_out_e_b dhow_ramp
Cload vout 0 10p
