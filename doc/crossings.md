# dhow-ramp corner crossings and mismatch

The specification's three corners (tt, ss_cold, ff_hot) tie slow transistors to cold, the low
supply and slow passives, and fast transistors to heat, the high supply and fast passives. The
ranges also allow the crossings below, at which each block's shortest bench was run once, outside
CI. The channel at csel 0 was also run over 20 fixed-seed mismatch samples at tt. Sections 3 to 5
come from the schematics and section 6 from the extracted CTIA core with the other blocks'
schematics, all simulated in ngspice with the kit's models.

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
| top-level rerun | `signoff sim sweeps/crossings.toml pd channel --samples 0 -j 3 --out build/crossings_top` | 5c93aa1 |
| mismatch | `make mismatch SWEEP_JOBS=2`, which runs `signoff run sweeps/mismatch.toml --only spec -j 2 --out build/mismatch` | 5209843 |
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
| inl | channel.inl_pct, csel 0 | at most 1% FS | 0.145 | 0.406 | 0.462 | 0.123 | met |
| inl | channel.inl_pct, csel 3 | at most 1% FS | 0.087 | 0.032 | 0.020 | 0.100 | met |
| gain_corners | channel.gain, csel 0 | 0.85 to 1.15 | 0.9032 | 1.0975 | 0.8997 | 1.1019 | met |
| gain_corners | channel.gain, csel 3 | 0.85 to 1.15 | 0.9033 | 1.1012 | 0.9024 | 1.1021 | met |
| active_current | channel.i_avdd_ua, csel 3 (uA) | at most 160 uA | 69.2 | 67.7 | 69.2 | 67.5 | met |
| ctia_pm | ctia_loop.pm_deg, csel 0 (deg) | at least 55 deg | 83.3 | 85.5 | 85.4 | 83.2 | met |
| ctia_pm | ctia_loop.pm_deg, csel 1 (deg) | at least 55 deg | 80.9 | 83.1 | 83.2 | 80.7 | met |
| ctia_pm | ctia_loop.pm_deg, csel 2 (deg) | at least 55 deg | 79.6 | 81.6 | 81.8 | 79.1 | met |
| ctia_pm | ctia_loop.pm_deg, csel 3 (deg) | at least 55 deg | 79.2 | 81.0 | 81.2 | 78.7 | met |
| ctia_noise | ctia_noise.vn_1k_nv (nV/rtHz) | at most 100 nV/rtHz | 40.8 | 51.1 | 51.1 | 40.8 | met |
| sh_pm | sh_loop.pm_deg (deg) | at least 55 deg | 84.2 | 69.1 | 78.7 | 73.8 | met |
| startup | startup.t_bias_us (us) | at most 20 us | 1.74 | 2.52 | 2.50 | 1.75 | met |
| pd_current | pd.i_avdd_na (nA) | at most 100 nA | 3.3 | 8.7 | 15.7 | 1.2 | met |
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

The channel and pd lines come from the top-level rerun, the dvdd_ok lines from the detector
follow run, and the others from the crossings run. The channel lines are the full-scale
conversion at each setting. In the crossings run inl read 0.18 to 0.27% FS at csel 0 and 0.12
to 0.18% FS at csel 3. Two changes at the release lie between the runs: the pd, rst and drst
shifters take their command inverted (9980052, section 4), and the CTIA reset dummies were
retrimmed on the extracted core (a1d74ef). On the schematic they move inl at csel 0 to 0.41 and
0.46% FS at the fast crossings, under the 1% limit and the 0.5% stretch, and at csel 3 to 0.02
to 0.10% FS. The CTIA loop margins at csel 1 and
2 lie between those at csel 0 and 3, and the worst is the integrating loop at csel 3 and ss_bcs
(vdet 1.4 V).
The gain follows cap_cmim, slow (wcs) near 0.90 and fast (bcs) near 1.10, as at the locked
corners. At ss_bcs the CTIA resets lowest (out 2.24 V) and its 1.32 V ramp ends at 0.96 V, the
lowest end level of all corners, with inl at csel 0 at 0.123% FS.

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
The pd lines of section 3 come from the old detector (top-level rerun at 5c93aa1); the detector's
own current moved by at most 0.23 nA.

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
seeds 1 to 20, the kit's mismatch models of transistors, resistors and capacitors). The dark bench
is the channel bench with the photocurrent at zero, and its pedestal_pct is the reset read minus
the end read, at the rising edges of held[0] and held[1], in % of the 1.2 V full scale. Every
sample met its row. The spread of each figure is given in the following table; the margin runs
from the mean to the nearer limit, and the last two columns give the share of it taken by the
sample farthest from the mean on that side and by three sigma.

| row | figure | limit | min | max | mean | sigma | margin | farthest sample | 3 sigma |
|---|---|---|---|---|---|---|---|---|---|
| inl_mismatch | channel.inl_pct (% FS) | at most 1 | 0.111 | 0.198 | 0.148 | 0.025 | 0.852 | 5.8% | 8.9% |
| gain_mismatch | channel.gain | 0.97 to 1.03 | 0.9910 | 0.9939 | 0.9927 | 0.0008 | 0.0227 | 7.2% | 10.5% |
| pedestal_mismatch | dark.pedestal_pct (% FS) | -1 to 1, own bound, stretch | -0.022 | 0.034 | 0.007 | 0.016 | 0.993 | 2.8% | 4.8% |

The mismatch run predates commits 9980052 and a1d74ef, which moved inl at csel 0 at the fast
crossings (section 3), and it was not rerun after them. In that run no spread comes near half a
row's margin. One nominal run at 9f5b152 (`signoff sim signoff/dhow_ramp.toml channel --corner tt
--at csel=0 --samples 0 --schematic`, schematic CTIA core) reads inl 0.299% FS and gain 0.9923 at tt and csel 0, so
the inl margin is now 0.70, of which the spread above would take about 11% at three sigma. The largest share is three sigma of the gain, 10.5%
of the 0.0227 between its mean and the 0.97 limit. The dark pedestal stays within 0.035% FS, and the input charge of the
dark runs between the two sampling instants is under 0.01 fC.

## 6. Extracted core at the crossings

Once the CTIA core was drawn, sweeps/crossings.toml took its layout key, as signoff/dhow_ramp.toml
does, and the channel, the CTIA loop and the slope ratio ran again at the four crossings on the
extracted core (the extracted core run of section 2). The release dummies are trimmed on the
extracted core, so its figures, not the schematic's channel lines of section 3, are the ones that
describe the design. Every row was met, as the following table shows.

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
