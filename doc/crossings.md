# dhow-ramp corner crossings and mismatch

The specification's three corners (tt, ss_cold, ff_hot) tie slow transistors to cold, the low
supply and slow passives, and fast transistors to heat, the high supply and fast passives. The
ranges also allow the crossings below, at which each block's shortest bench was run once, outside
CI. The channel at csel 0 was also run over 20 fixed-seed mismatch samples at tt. The channel,
power-down and wake lines of section 3, the mismatch record of section 5 and section 6 come from
the extracted CTIA core with the other blocks' schematics; the other lines of sections 3 and 4
come from the schematics. Everything is simulated in ngspice with the kit's models.

## 1. Corners

The four crossings are listed in the following table, next to the locked corners they cross.

| corner | transistors | avdd | temperature | res, cap, hbt | dvdd |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ff_hot_lv | ff | 3.0 V | 85 C | bcs | 1.32 V |
| ff_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |
| ss_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ss_cold (locked) | ss | 3.0 V | -40 C | wcs | 1.08 V |
| ff_hot (locked) | ff | 3.6 V | 85 C | bcs | 1.32 V |

## 2. Runs

The configurations are in sweeps/, outside signoff/, so CI does not run them. Each run is listed
in the following table with its command, from the project's root, and the commit it ran on.

| run | command | commit |
|---|---|---|
| crossings | `make crossings`, which runs `signoff run sweeps/crossings.toml --only spec -j 3 --out build/crossings` | 0b4b011 |
| detector follow | `signoff sim sweeps/crossings.toml dvdd_ok --schematic --samples 0 --out build/crossings_dvdd_ok` | e65e05d |
| detector at the locked corners | `signoff sim sweeps/blocks.toml dvdd_ok --schematic --samples 0 --out build/blocks_dvdd_ok` | e65e05d |
| level shifter at the locked corners | `signoff sim sweeps/blocks.toml dvdd_ok lvlshift --samples 0 -j 1 --out build/blocks` | 8220b89 |
| top-level rerun | `signoff sim sweeps/crossings.toml pd channel wake --samples 0 -j 4 --out build/crossings_top`, at the present supply detector and the 8 us wake | 8c5bd58 |
| mismatch | `signoff run sweeps/mismatch.toml --only spec -j 4 --out build/mismatch` (as `make mismatch`), extracted CTIA core | 8c5bd58 |
| first crossings | `make crossings`, before the transient benches started from the unpowered circuit | 4a5a1ec |
| extracted core | `signoff sim sweeps/crossings.toml channel ctia_loop ratio --samples 0 -j 3 --out /tmp/w1/xc`, with the CTIA core's layout key in sweeps/crossings.toml | 9980052 (with that key) |

One bench at one crossing is rerun with `signoff sim sweeps/crossings.toml BENCH --corner CORNER
--samples 0`. `signoff validate` accepts the configurations in sweeps/, and `--only spec` leaves
out the lock check, which has no locked limits of these names to compare.

The benches dvdd_ok and lvlshift are the two blocks' own. dvdd_ok ramps dvdd up and down at
1 V/ms under avdd, with the macro's twelve safe inputs as its load, and reads the trip points, the
detector's own supply current and the level of safe with dvdd absent and present. It also reads
how far dvdd must rise past the trip before a shifter whose input is high turns its output on.
lvlshift drives one shifter from the sequencer's standard-cell buffer, loads each output with two
decoder gates (the csel shifters' load, the heaviest in the macro), and reads delay and 10-90%
edges both ways, the forced level of y with safe high, and the static current in four states.
The dark bench is the channel bench with the photocurrent set to zero.

## 3. Crossing results

The figures of the crossings run are given in the following table, one line for each row and
setting. Limits are the specification's, except the detector and shifter rows, which are the
project's own.

| row | figure | limit | ss_cold_hv | ff_hot_lv | ff_wcs | ss_bcs | result |
|---|---|---|---|---|---|---|---|
| inl | channel.inl_pct, csel 0 | at most 1% FS | 0.185 | 0.157 | 0.209 | 0.268 | met |
| inl | channel.inl_pct, csel 3 | at most 1% FS | 0.151 | 0.128 | 0.119 | 0.154 | met |
| gain_corners | channel.gain, csel 0 | 0.85 to 1.15 | 0.8915 | 1.0802 | 0.8879 | 1.0845 | met |
| gain_corners | channel.gain, csel 3 | 0.85 to 1.15 | 0.8953 | 1.0893 | 0.8944 | 1.0901 | met |
| active_current | channel.i_avdd_ua, csel 3 (uA) | at most 160 uA | 69.2 | 67.8 | 69.3 | 67.5 | met |
| wake_settle | wake.settle_err_pct, csel 0 (% FS) | at most 0.1% FS, own bound | 0.0096 | 0.0426 | 0.0372 | 0.0126 | met |
| ctia_pm | ctia_loop.pm_deg, csel 0 (deg) | at least 55 deg | 83.3 | 85.5 | 85.4 | 83.2 | met |
| ctia_pm | ctia_loop.pm_deg, csel 1 (deg) | at least 55 deg | 80.9 | 83.1 | 83.2 | 80.7 | met |
| ctia_pm | ctia_loop.pm_deg, csel 2 (deg) | at least 55 deg | 79.6 | 81.6 | 81.8 | 79.1 | met |
| ctia_pm | ctia_loop.pm_deg, csel 3 (deg) | at least 55 deg | 79.2 | 81.0 | 81.2 | 78.7 | met |
| ctia_noise | ctia_noise.vn_1k_nv (nV/rtHz) | at most 100 nV/rtHz | 40.8 | 51.1 | 51.1 | 40.8 | met |
| sh_pm | sh_loop.pm_deg (deg) | at least 55 deg | 84.2 | 69.1 | 78.7 | 73.8 | met |
| startup | startup.t_bias_us (us) | at most 20 us | 1.74 | 2.52 | 2.50 | 1.75 | met |
| pd_current | pd.i_avdd_na (nA) | at most 100 nA | 2.9 | 8.9 | 15.2 | 1.4 | met |
| dvdd_trip_up | dvdd_ok.trip_up_v (V) | 0.3 to 0.9 V | 0.864 | 0.602 | 0.609 | 0.860 | met |
| dvdd_trip_down | dvdd_ok.trip_down_v (V) | 0.3 to 0.9 V | 0.562 | 0.303 | 0.357 | 0.343 | met |
| dvdd_follow | dvdd_ok.follow_gap_mv (mV) | at most 10 mV | 2.07 | 4.65 | 4.90 | 1.49 | met |
| dvdd_ok_current | dvdd_ok.i_max_na (nA) | at most 10 nA | 2.79 | 2.75 | 6.10 | 0.46 | met |
| dvdd_safe_absent | dvdd_ok.safe_absent_pct (% avdd) | at least 90% | 100.0 | 100.0 | 100.0 | 100.0 | met |
| dvdd_safe_present | dvdd_ok.safe_present_pct (% avdd) | -10 to 10% | 4.0e-08 | 5.6e-04 | 5.7e-04 | 4.0e-08 | met |
| shift_delay | lvlshift.tpd_max_ns (ns) | at most 10 ns | 1.47 | 1.20 | 1.07 | 1.42 | met |
| shift_edge | lvlshift.edge_max_ns (ns) | at most 2 ns | 0.52 | 0.49 | 0.47 | 0.52 | met |
| shift_safe | lvlshift.y_safe_v (V) | -0.1 to 0.1 V | 5.2e-12 | 6.2e-08 | 8.0e-08 | 3.9e-12 | met |
| shift_current | lvlshift.i_static_na (nA) | at most 8 nA | 0.05 | 0.23 | 0.29 | 0.05 | met |

The channel, pd and wake lines come from the top-level rerun on the extracted CTIA core, with
the present supply detector (its replica trip) and the 8 us wake; the dvdd_ok lines come from
the detector follow run, and the others from the crossings run. The channel lines are the
full-scale conversion at each setting, and the wake line is the first conversion against the
third at csel 0. The pd line is the worst of the three supply orders: dvdd absent, late and
present read 2.8 / 2.9 / 2.8 nA at ss_cold_hv, 8.9 / 8.6 / 8.5 nA at ff_hot_lv, 13.0 / 15.2 /
14.7 nA at ff_wcs and 1.4 / 1.0 / 0.9 nA at ss_bcs.
The CTIA loop margins at csel 1 and
2 lie between those at csel 0 and 3, and the worst is the integrating loop at csel 3 and ss_bcs
(vdet 1.4 V).
The gain follows cap_cmim, slow (wcs) near 0.89 and fast (bcs) near 1.09, as at the locked
corners. At ss_bcs the CTIA resets lowest (out 2.24 V) and its 1.31 V ramp ends at 0.97 V, the
lowest end level of all corners, with inl at csel 0 at 0.268% FS.

## 4. Supply detector follow

dvdd_ok releases safe once a replica of a shifter, with its input at dvdd, has flipped. The
detector follow figures are given in the following table, from the detector follow run at the
crossings and the detector run at the locked corners (dvdd rising at 1 V/ms). follow_v is the
dvdd at which the shifter whose input is high turns its y on.

| corner | run | trip_up_v (V) | follow_v (V) | follow_gap_mv (mV) | row (at most 10 mV) |
|---|---|---|---|---|---|
| ss_cold_hv | detector follow | 0.864 | 0.866 | 2.07 | met |
| ff_hot_lv | detector follow | 0.602 | 0.607 | 4.65 | met |
| ff_wcs | detector follow | 0.609 | 0.614 | 4.90 | met |
| ss_bcs | detector follow | 0.860 | 0.862 | 1.49 | met |
| tt | detector | 0.751 | 0.752 | 1.82 | met |
| ss_cold | detector | 0.860 | 0.862 | 1.70 | met |
| ff_hot | detector | 0.608 | 0.613 | 4.92 | met |

The detector's dvdd-gated NMOS (0.3u/6u) trips where it sinks its nA mirror current, while the
shifter's 4u/0.45u pull-down must overcome the latch PMOS at tens of uA. Before commit e65e05d
that sense trip released safe directly, 64 to 191 mV of dvdd before a shifter could switch, and
dvdd_follow was missed at every corner. The sense trip now only enables the replica, whose
input leg is 3/4 of the shifter's, so it flips a little above a shifter's bare threshold and a
shifter released by safe turns over within a few microseconds. Between the sense trip and the
replica's flip (0.66 to 0.86 V at ss_cold, 0.52 to 0.61 V at ff_hot) the replica's leg fights
its latch PMOS and the detector draws 10 to 11 uA from avdd on average, with peaks of 76, 123
and 141 uA (ss_cold, tt, ff_hot), from a copy of the detector bench at e65e05d that writes its
waveforms. The falling trip is still the sense trip's. The history of the gap
and of the replica's first form is in doc/design-notes.md, section 4.

At the old detector the pd, rst and drst shifters were given their command inverted and read at
yb (commit 9980052), so their latch holds those controls on while safe is high, and they stay so.
The channel, pd and wake lines of section 3 come from the present detector (top-level rerun at
8c5bd58).

The first crossings run (commit 4a5a1ec) also missed startup at ss_bcs: ngspice found no
operating point with the supply at 0 V ("Transient op failed, timestep too small"). The benches
have since started from the unpowered circuit (tran uic), and at 0b4b011 startup at ss_bcs reads
1.75 us. The second run's figures differ from the first's by the two changes between the runs:
the CTIA core's estimated wire loads left its schematic, and the benches start from the
unpowered circuit.

At the locked corners the blocks run met every level-shifter row (delay 1.03 to 1.48 ns, edges
0.42 to 0.58 ns, static current 0.05 to 0.29 nA), and the detector run met every detector row.
At ngspice's reltol of 1e-4 the detector bench stopped with "Timestep too small" at a trip or at
the shifters' release in about a third of the trial runs, at points that moved with any change
of netlist, saved vectors or solver. The bench sets reltol 1e-5, at which none of its runs
stopped (doc/design-notes.md, section 4).

## 5. Mismatch

The channel bench and the dark bench ran at tt and csel 0 over 20 mismatch samples (signoff's
seeds 1 to 20, the kit's mismatch models of transistors, resistors and capacitors) with the CTIA
core extracted (the mismatch run of section 2). The dark bench is the channel bench with the
photocurrent at zero, and its pedestal_pct is the reset read minus the end read, at the rising
edges of held[0] and held[1], in % of the 1.2 V full scale. Every sample met its row. The spread
of each figure is given in the following table; the margin runs from the mean to the nearer
limit, and the last two columns give the share of it taken by the sample farthest from the mean
on that side and by three sigma.

| row | figure | limit | min | max | mean | sigma | margin | farthest sample | 3 sigma |
|---|---|---|---|---|---|---|---|---|---|
| inl_mismatch | channel.inl_pct (% FS) | at most 1 | 0.070 | 0.157 | 0.101 | 0.022 | 0.899 | 6.2% | 7.4% |
| gain_mismatch | channel.gain | 0.97 to 1.03 | 0.9771 | 0.9797 | 0.9782 | 0.0007 | 0.0082 | 12.7% | 26.8% |
| pedestal_mismatch | dark.pedestal_pct (% FS) | -1 to 1, own bound | -0.015 | 0.028 | 0.008 | 0.012 | 0.992 | 2.0% | 3.6% |

The largest share is three sigma of the gain, 27% of the 0.0082 between its mean and gain_tt's
0.97. The mean gain at csel 0 sits lower on the extracted core (0.978) than on the schematic
(0.993 in the earlier schematic record), because the extracted strays across the 0.25 pF
capacitor (its unit's own fringe and the wiring) add to Cf. The dark pedestal stays within
0.03% FS.

## 6. Extracted core at the crossings

Once the CTIA core was drawn, sweeps/crossings.toml took its layout key, as signoff/dhow_ramp.toml
does, and the channel, the CTIA loop and the slope ratio ran again at the four crossings on the
extracted core (the extracted core run of section 2, with the 15 us wake and before the
detector's replica trip). Every row was met, as the following table shows. The channel lines of
section 3 are the rerun of the present design and replace this table's channel lines. The slope
ratio and loop lines are the latest runs of those benches at the crossings; the ratio bench has
since been cut to the two CTIA cores with their bias and drivers, which reads the same at the
locked corners (7.963 / 7.966 / 7.934 at tt / ss_cold / ff_hot), and was not rerun here.

| row | figure | limit | ss_cold_hv | ff_hot_lv | ff_wcs | ss_bcs | result |
|---|---|---|---|---|---|---|---|
| inl | channel.inl_pct, csel 0 (% FS) | at most 1 | 0.203 | 0.116 | 0.177 | 0.276 | met |
| inl | channel.inl_pct, csel 3 (% FS) | at most 1 | 0.166 | 0.144 | 0.137 | 0.162 | met |
| gain_corners | channel.gain, csel 0 | 0.85 to 1.15 | 0.8915 | 1.0801 | 0.8878 | 1.0845 | met |
| gain_corners | channel.gain, csel 3 | 0.85 to 1.15 | 0.8953 | 1.0893 | 0.8944 | 1.0901 | met |
| active_current | channel.i_avdd_ua, csel 3 (uA) | at most 160 | 69.2 | 67.7 | 69.2 | 67.5 | met |
| slope_ratio | ratio.slope_ratio | 7.76 to 8.24 | 7.966 | 7.934 | 7.942 | 7.959 | met |
| ctia_pm | ctia_loop.pm_deg, worst of csel 0 to 3 (deg) | at least 55 | 80.6 | 82.1 | 82.4 | 80.0 | met |

The lowest ramp end is 0.968 V at ss_bcs (csel 3), and the hold capacitors' top plates stay
between 0.61 and 2.24 V. The CTIA loop's closed-loop time constant at csel 0 is 17.3 to 24.8 ns.
