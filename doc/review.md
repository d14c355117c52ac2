# dhow-ramp: design review findings and their state

The plan was reviewed before any circuit existed (findings R1 to R9), and the first channel was
reviewed on its schematics (findings L1 to L4), and the plan past the specification was reviewed
before its modes were built (findings B1 to B5), and the datasheet was read against its benches
(finding D1). The tables give, for each finding, the run or test
that shows it and its state on the current design. Unless a row says otherwise, the figures of
sections 1 and 2 come from the CI run of commit ef3ba3b and those of section 4 from the CI run of
commit 2a49952 (`bash .ci/run` in a fresh clone, empty HOME), in which the CTIA core is simulated
from its extracted layout and the other blocks from their schematics.

## 1. Review of the plan

| finding | shown by | state |
|---|---|---|
| R1 integrator lag at 0.25 pF | channel inl at csel 0, every corner; ctia_loop prints the csel 0 closed-loop time constant (tau_int_ns); channel steps at most 2 ns for 200 ns after release | tau_int 17.4 / 21.0 / 24.7 ns (ss_cold / tt / ff_hot), within the 30 ns of the amended budget. channel inl at csel 0 is 0.24 / 0.08 / 0.24% |
| R2 read switches overlap | channel prints overlap_ns, the longest time two switches that must never conduct together (az/out_r, az/out_e, out_r/out_e, in_r/out_r, in_e/out_e) are on at once; gain_tt | overlap_ns 0 in all 12 channel runs; gain_tt 0.978 to 0.983 |
| R3 top plate below ground | channel prints top_min_v and top_max_v (the hold capacitors' top plates over the whole run) | top plates between 0.64 and 2.04 V in all 12 channel runs; the nearest rail margin is 0.64 V (ff_hot, against vss) |
| R4 loop and noise benches without an operating point | ctia_loop and sh_loop print op_err_LOOP_mv and their post gives no pm_deg if any is above 10 mV; ctia_noise holds out on g through a bench inductor and prints g_op_v | op_err at most 1.2e-6 mV (ctia_loop, extracted core) and 1.4 mV (sh_loop, ff_hot) |
| R5 noise of the bias line | ctia_noise runs ctia_amp with bias_gen fed from the bench's 1 uA mirror, every corner | vn_1k_nv 40.8 / 46.5 / 51.1 (ss_cold / tt / ff_hot), limit 100, schematic .noise estimate |
| R6 switch resistance and the integrating loop | ctia_loop: reset loop and integrating loop at the row's setting, vdet 0.8 and 1.4 V, every corner; inl at csel 0, ff_hot | worst pm_deg 79.5 (ss_cold, csel 2) over 12 runs on the extracted core. R_rst + R_drst 3.0 kOhm and R_sel 1.2 kOhm at ss_cold, from the switch sizes in spice/ctia_net.spice. channel inl at csel 0, ff_hot 0.24% |
| R7 dvdd absent | pd runs with dvdd absent while avdd rises, then dvdd rising late, then both present; i_avdd_na is the worst of the three | i_avdd_na 15.2 nA at ff_hot, limit 100 (CI run of 2a49952, the pd bench cut to 52 us). At the crossings 1.4 to 15.2 nA with the present detector (doc/crossings.md, section 3) |
| R8 power-down still draws the bias current | pd feeds ibias from a kit PMOS mirror on the counted supply; wake_settle | the mirror output is on the counted supply in pd (15.2 nA in all); wake_settle 0.0425% worst at the 8 us wake (CI run of 2a49952) |
| R9 no headroom at the bottom at ss_cold | channel prints out_min_v and inl at ss_cold; the crossings run | out_min_v 1.20 V at ss_cold and 0.97 V at the ss_bcs crossing, with inl at most 0.28% (doc/crossings.md, section 6) |

## 2. Review of the first channel

| finding | what was done | shown by | state |
|---|---|---|---|
| L1 the CTIA draws 30 uA where the specification budgets 20 | load and its cascode scaled to 20x the bias replica (spice/ctia_amp.spice); M1 unchanged, gm 0.50 / 0.42 / 0.36 mS (ss_cold / tt / ff_hot, .op of the ctia_noise bench). The release dummies were then retrimmed on the extracted core (L3) | active_current; ctia_pm, ctia_noise and inl at every corner | active_current 68.3 uA at tt; ctia_pm 79.5 deg worst; ctia_noise 51.1 nV/rtHz worst; inl 0.24% worst |
| L2 transient benches start from ngspice's transient fallback | every source that feeds the circuit is 0 V or 0 A at t = 0 (the detector bias, the 1 uA reference, the photocurrent and the csel levels ramp with the supplies), so all nodes at 0 V is the operating point, and channel, ratio, wake, pd and startup start from it with tran uic; the core supply comes up in the first 100 ns, before avdd (benches/rig.inc) | signoff's notes on those benches | no fallback note in the CI run. A separate finding of this work: dvdd_ok releases safe 64 to 191 mV of dvdd before a shifter can switch, so the pd, rst and drst shifters now take their command inverted and are read at yb, holding their safe level through the gap (doc/crossings.md, section 4). The gap was then closed by a trip set by a replica of a shifter: 1.5 to 4.9 mV at the seven corners, limit 10 |
| L3 nonlinearity is set by the release instant, which extraction moves | the core drawn with each switch beside its dummy, fb and g kept apart (0.8 fF from the fb side to the g side after a vss shield over the reset switches); the g-side dummy retrimmed to 2.145u and the fb-side dummy to 1.1u on the extracted core (doc/design-notes.md, section 2) | inl at csel 0 to 3, every corner, extracted core | inl 0.08 to 0.24% over the 12 channel runs; 0.12 to 0.28% at the four crossings |
| L4 dark pedestal from leakage into din at the hot corner | none needed for a row; din's diffusion kept small in the drawing | the mismatch run's pedestal at csel 0 (doc/crossings.md, section 5, extracted core); the dark record by corner and setting, and at tint 3 (make records) | pedestal -0.015 to +0.028% FS over 20 samples at tt (mismatch run at 8c5bd58). The datasheet (doc/datasheet.md, section 8 and section 17) gives the pedestal by corner and setting from the records run |

## 3. Repairs made with the first channel's review

Two repairs came with the review of the first channel besides its findings, as the following
table shows.

| repair | what was done | shown by |
|---|---|---|
| each of the README's two commands sets itself up on a fresh machine | the Makefile makes build/venv (NumPy, matplotlib) for `make sim`, `make test` and the bench posts, and puts it first on PATH; .ci/run checks the tools and calls `make test` alone | the CI run of ef3ba3b in a fresh clone with an empty HOME; `make sim` in a fresh clone with an empty HOME |
| netlists say what the circuit is now | the history in netlist comments (earlier dummy trims, earlier kicks and crowbar currents) moved to doc/design-notes.md, and every node-range comment uses the order ss_cold / tt / ff_hot | spice/ as committed |

## 4. Review of the plan past the specification

The plan past the specification was reviewed once more (findings B1 to B5), before the modes and
the second channel were built. The table gives, for each finding, what was done and the run or
test that shows it.

| finding | what was done | shown by | state |
|---|---|---|---|
| B1 an over-ranged channel moves the other's read through a shared load bias | channel B built; bias_gen gives each CTIA its own vbn, vcn and vcp branch of 1 uA from the master, channel B's cut by pd_b; a crosstalk bench (benches/crosstalk.sp), two runs at each corner, one with A lit and one with B lit, of three dual conversions each at 0, 1 and 2 times full scale, compares the dark channel's read difference with its value with the other dark. The bench's first form found 0.142% at ff_hot, which was not crosstalk but each conversion's memory of the last read through the hold amplifier's re-zero; the hold stage's output switch (doc/design-notes.md, section 10) cut it to the figures given here | rows crosstalk_b_by_a and crosstalk_a_by_b at every corner, csel 0 (CI run of 210ccc6); the bias alone in a transient with the other output pulled to 0 V (schematic) | with the shared lines (the plan; the crosstalk bench run once at tt with both cores on the old generator's lines) the over-range case read 0.139% (B by A) and 0.112% (A by B); with own branches and the output switch, B by A at full scale / over-range 0.0025 / 0.0031 (tt), 0.0044 / 0.0099 (ss_cold), 0.0071 / 0.0073% (ff_hot), and A by B 0.0031 / 0.0079, 0.0039 / 0.0113, 0.0079 / 0.0165%: met at every corner. In the bias transient the victim's load current moved 0.005% against 16 to 19% with the shared lines |
| B2 a 5 us wake is not eight time constants of the bias | the wake bench run with the sequencer built for 5, 8 and 10 us at the three corners (`make wake-sweep`); WAKE set to 80 clocks, the shortest candidate with half the specification's margin; no start-up boost, since vbn's tail is set by its 1 uA and its gate area (doc/design-notes.md, section 1) | wake sweep (sweeps/wake.toml); wake_settle in CI at 80 clocks; the wake line at the crossings | wake_settle 0.0119 / 0.0172 / 0.0425% FS (ss_cold / tt / ff_hot) at 80 clocks in CI, against 0.2; 0.0096 to 0.0426% at the four crossings (doc/crossings.md, section 3); the sweep's 5 us candidate missed, 0.209% at tt and 0.706% at ff_hot (datasheet, section 12) |
| B3 the CI budget was under-counted | the ratio bench cut to the two CTIA cores with their bias and drivers (12 to 14 core-seconds a run against about 290); the pd bench cut from 90 to 52 us; the hold-switch fault, which moves the model's figures, aimed at gain_tt (four channel runs at tt) instead of model_agree (twelve model runs); the dark, tint 3 corner and detector sweeps are make records targets | the CI time of a clean-clone run | make test took 1348 s (22.5 min) on 8 cores in the CI run of 2a49952, against 2722 s before; signoff/dhow_ramp.toml spec 966 s and faults 341 s, signoff/ctia_core.toml under 30 s. Every row kept its corners, settings and samples. With the second channel a time point costs 2.3 times as much (1,600 devices, 7,812 equations); the channel, dark, wake, dual and crosstalk benches now replay the sequencer's recorded outputs instead of cosimulating it (half the time points; gain read to 6 ppm of the cosimulated one on the single channel), and the model bench's transistor run keeps its single conversion only at csel 0 and 3. The clean-clone run of 38b8afb took 39.5 minutes, and with the solver tolerance of the supply ramp kept through the whole run, 66 minutes. Since then the replayed decks tighten it only for the ramp's first 1.5 us and run at trtol 15 with 50 ns steps after it, the crosstalk bench is two runs of three dual conversions at each corner, the model bench runs a dual conversion only at csel 0 and 3, the interlock row runs at tt and the csel decode fault is caught by gain_tint3 (one run). The CI run of 9a31a8a took 2006 s (33.4 min; 11,700 core-seconds of spec runs in 1597 s, faults 348 s): the crosstalk runs, about 520 s each, are queued behind every locked row's run and start 17 minutes in, and each fault's copy gets two of the eight cores, so the gain_tt fault's four runs take two rounds; a clean-clone run of b660eaf, with the same figures, took 2109 s, and one of 210ccc6 1831 s (30.5 min; spec 1446 s, faults 329 s). Open |
| B4 the feedback factor falls as 1/Cdet | the channel and the CTIA's .noise run with a 2, 10 and 50 pF detector at each setting and corner, and the largest detector that keeps INL within 1% found per setting and corner (meas/detector.py, tests/test_detector.py) | the detector record (sweeps/detector.toml, `make records`) and its datasheet table (doc/datasheet.md, section 18) | INL at 50 pF 1.15 to 1.94% FS, over 1%, at every setting and corner; the largest detector is 24 to 43 pF by corner, 24 pF at csel 0 over every corner (make records run of commit 8c5bd58, extracted core). Within the 20 uA for the CTIA no circuit change raises it (doc/design-notes.md, section 2) |
| B5 the integration-time steps were not powers of two | tint[1:0] of dhow_seq sets the end sample at t0 + 3 + 97 x 2^tint, registered at the reset release | seq_sim (rtl/dhow_seq_tb.sv): the window at each tint is exactly 97 x 2^tint clocks, a change of tint in the wake, inside a conversion, just after a release, between conversions and while en is low; rows seq_bench and seq_reset; inl_tint3 and gain_tint3 on the transistors at tt | seq_sim failures 0 and x_after_reset 0; inl_tint3 0.206% FS and gain_tint3 0.978 at tt, csel 0 (CI run of 2a49952); at the other corners 0.141 to 0.458% FS and 0.891 to 1.06 (records run of 8c5bd58). The datasheet lists the windows (section 17) |

## 5. Review of the datasheet

| finding | what was done | shown by | state |
|---|---|---|---|
| D1 three statements claimed more than their benches ran | the ibias row gives the pin, not vbn; pd_current is avdd's alone; startup follows a 10 us avdd ramp | bias_gen.spice's pin comment; tests/test_datasheet.py for the two cells and section 12 | mended |
