# dhow-ramp: design review findings and their state

The plan was reviewed before any circuit existed (findings R1 to R9). The table gives, for each
finding, the run or test that shows it and its state on the current schematics. Figures name
their run; every one is a schematic simulation (nothing is drawn yet). Runs marked `signoff sim`
used `signoff sim signoff/dhow_ramp.toml BENCH --samples 0` at the corners named.

| finding | shown by | state |
|---|---|---|
| R1 integrator lag at 0.25 pF | channel inl at csel 0, every corner; ctia_loop prints the csel 0 closed-loop time constant (tau_int_ns); channel steps at most 2 ns for 200 ns after release | tau_int 16.7 / 14.1 / 19.3 ns at tt / ss_cold / ff_hot (ctia_loop, signoff sim), budget 20 ns. channel inl at csel 0 is 0.04 / 0.13 / 0.18% at tt / ss_cold / ff_hot |
| R2 read switches overlap | channel prints overlap_ns, the longest time two switches that must never conduct together (az/out_r, az/out_e, out_r/out_e, in_r/out_r, in_e/out_e) are on at once; gain_tt | overlap_ns 0 in all 12 channel runs (four settings, three corners, signoff sim); gain_tt 0.9922 to 0.9924 |
| R3 top plate below ground | channel prints top_min_v and top_max_v (the hold capacitors' top plates over the whole run) | top plates between 0.66 and 2.04 V over the conversion in all 12 channel runs (signoff sim); the nearest rail margin is 0.66 V (ff_hot, against vss) |
| R4 loop and noise benches without an operating point | ctia_loop and sh_loop print op_err_LOOP_mv and their post gives no pm_deg if any is above 10 mV; ctia_noise holds out on g through a bench inductor, so it sits at the reset point by construction, and prints g_op_v | op_err at most 2e-7 mV (ctia_loop) and 1.4 mV (sh_loop, ff_hot), every corner (signoff sim) |
| R5 noise of the bias line | ctia_noise runs ctia_amp with bias_gen fed from the bench's 1 uA mirror, every corner | vn_1k_nv 47.8 / 42.1 / 52.4 at tt / ss_cold / ff_hot (signoff sim), limit 100 |
| R6 switch resistance and the integrating loop | ctia_loop: reset loop and integrating loop at the row's setting, vdet 0.8 and 1.4 V, every corner; inl at csel 0, ff_hot | worst pm_deg 76.8 (ss_cold, csel 3) over 12 runs (signoff sim). R_rst + R_drst 3.0 kOhm and R_sel 1.2 kOhm at ss_cold, from the switch sizes in spice/ctia_net.spice. Release charge: release residual at csel 0 within 0.19% FS at every corner after the dummies were retimed (channel, signoff sim); channel inl at csel 0, ff_hot 0.18% |
| R7 dvdd absent | pd runs with dvdd absent while avdd rises, then dvdd rising late, then both present; i_avdd_na is the worst of the three | i_avdd_na 15.8 at ff_hot, the worst of the three stretches (pd, signoff sim), limit 100 |
| R8 power-down still draws the bias current | pd feeds ibias from a kit PMOS mirror on the counted supply; wake_settle | the mirror output is on the counted supply in pd (15.8 nA in all); wake_settle, see README |
| R9 no headroom at the bottom at ss_cold | channel prints out_min_v and inl at ss_cold | out_min_v 1.174 V at ss_cold, the ramp end at 1.176 V, with inl 0.13 to 0.21% at ss_cold (channel, signoff sim) |
