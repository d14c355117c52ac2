# dhow-ramp

dhow-ramp is a photodiode readout channel for a low-power microcontroller, built as a hard macro
on IHP SG13G2. A self-biasing AC-coupled capacitive transimpedance amplifier (CTIA) integrates the
detector current on one of four feedback capacitors (0.25, 0.5, 1 or 2 pF), so a full-scale ramp
of 1.2 V takes 10 us. A flip-around sample-and-hold stores the level just after reset release and
the level at the end of the ramp and shows them in turn on vout, whose difference the MCU's ADC
converts. The analog runs on sg13_hv devices from a 3.0 to 3.6 V supply, the sequencer on the
1.2 V core supply, from -40 to 85 C.

At reset the amplifier's output is shorted to its input, so it settles at its own trip point,
while a 10 pF decoupling capacitor (Cdec) holds the difference from the detector bias vdet. The
amplifier's offset and trip-point drift therefore never reach the detector or the slope.

## 1. Block diagram

```
            avdd 3.0-3.6 V                                              dvdd 1.2 V
 photo-   +------------------------------ dhow_ramp ------------------+   dhow_seq (SystemVerilog)
 diode    | ctia_core                                  sh             |   clk rst_n en
 din -----+--+-- Cdec 10p -- g --[ctia_amp]--+-- out --[Cs_r, Cs_e]---+-> vout (10 pF)
          |  |               \__ rst ______/ |         [sh_amp]       |   pd rst drst top_r in_r
 vdet ----+--+-- drst        Cf 0.25/0.5/1/2 pF                        |   out_r top_e in_e out_e az
 ibias ---+-> bias_gen -> vbp vcp vcn vbn vbsh vcm                     |   held[1:0]
          | dvdd_ok -> safe;  12 x lvlshift 1.2 V -> avdd  <-----------+-- (through stdcell buffers)
          +-----------------------------------------------------------+
```

The blocks are listed in the following table, each in one file under spice/.

| block | what it is |
|---|---|
| ctia_amp | PMOS-input cascode common-source amplifier, 20 uA |
| ctia_net | Cf bank of 15 unit cells with switches on both plates, reset and detector-reset switches with dummies, Cdec |
| ctia_core | ctia_amp and ctia_net, drawn (layout/ctia_core.py) |
| sh_amp | two-stage Miller amplifier, 41 uA, driving 10 pF |
| sh | hold capacitors Cs_r and Cs_e (0.2 pF), their switches, break-before-make gates, sh_amp |
| bias_gen | cascode bias generator from a 1 uA input, with power-down |
| dvdd_ok | core-supply detector: forces the safe state while dvdd is absent |
| lvlshift | cross-coupled level shifter from 1.2 V, with a safe input |
| dhow_ramp | the analog top: the blocks, 12 shifters, the csel decode |

rtl/dhow_seq.sv is the sequencer. en low or rst_n low puts it into power-down at once, and the
release passes a two-flop synchroniser, so every wake-up runs its full 150 clocks. A conversion
takes 166 clocks of a 10 MHz clock; its table is at the head of the source.

## 2. Results

The figures below come from the CI run of commit ef3ba3b (`bash .ci/run` in a fresh clone, empty
HOME), simulated in ngspice at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot
(3.6 V, 85 C). The CTIA core is simulated from its extracted layout (capacitance only) and every
other block from its schematic; signoff's table labels these runs "schematic" because not every
block is drawn. The channel figures are for full-scale input at each of the four settings, and
the worst value over the runs is given with where it occurs.

| row | limit | worst | at |
|---|---|---|---|
| inl (channel.inl_pct) | at most 1% FS | 0.24% | ss_cold, csel 0 |
| inl_stretch | at most 0.5% FS | 0.24% | ss_cold, csel 0 |
| slope_ratio (ratio.slope_ratio) | 7.76 to 8.24 | 7.935 to 7.967 | ff_hot / tt |
| slope_ratio_mismatch, 20 samples | 7.76 to 8.24 | 7.944 to 7.972 | tt |
| ctia_pm (ctia_loop.pm_deg) | at least 55 deg | 79.5 deg | ss_cold, csel 2 |
| ctia_noise (ctia_noise.vn_1k_nv, .noise estimate, schematic) | at most 100 nV/rtHz | 51.1 nV/rtHz | ff_hot |
| wake_time (wake.t_wake_us) | at most 20 us | 15.0 us | every corner |
| wake_settle (wake.settle_err_pct, csel 0) | at most 0.2% FS | 0.0070% | ff_hot |
| pd_current (pd.i_avdd_na) | at most 100 nA | 15.5 nA | ff_hot |
| active_current (channel.i_avdd_ua) | at most 160 uA | 68.3 uA | tt, csel 3 |
| debias (channel.debias_mv) | at most 3 mV (stretch) | 1.39 mV | ff_hot, csel 3 |
| gain_tt (channel.gain) | 0.97 to 1.03 | 0.978 to 0.983 | tt, csel 0 / csel 3 |
| gain_corners (channel.gain) | 0.85 to 1.15 | 0.891 to 1.089 | ss_cold csel 0 / ff_hot csel 3 |
| sh_pm (sh_loop.pm_deg) | at least 55 deg | 69.3 deg | ff_hot |
| startup (startup.t_bias_us) | at most 20 us | 2.53 us | ff_hot |
| model_agree, seq_* | | not built | signoff/pending |

The gain at the slow and fast corners follows cap_cmim, which moves by about 10% there. At tt the
gain of 0.978 at csel 0 is set by the extracted strays across the 0.25 pF capacitor (the unit's
own fringe of 2.8 fF and 0.8 fF of wiring). The active current is 68.3 uA: CTIA 20, hold
amplifier 41, bias 6 and the 1 uA input. The ramp and its residual from the least-squares line at
tt are in doc/ramp.png, from the same run. ctia_noise is an estimate from .noise, since ngspice
has no periodic noise analysis and its devices are silent in transient.

The drawn CTIA core measures 176.4 x 136.0 um (23,992 um2) and is shown in
doc/ctia_core_layout.png. In the same CI run, signoff/ctia_core.toml ended SIGNOFF PASS: no DRC
error in the kit's deck (density and antenna rules are not run for this block), an LVS match,
833 fF of extracted wiring, the loop's phase margin on the extracted core at least 79.5 deg, and
its planted layout fault caught. The crossings of the corner ranges and the channel's mismatch
run are recorded in doc/crossings.md; one project row of the supply detector is missed there and
stands in signoff/pending.

## 3. Use

Two commands cover the work:

    make sim     # draws the CTIA core, builds the sequencer, runs the channel at tt at all four settings, writes doc/ramp.png
    make test    # unit tests of the measurements, then `signoff run` on every configuration in signoff/

Both make the Python environment they need (build/venv, with NumPy and matplotlib) on first use.
`make test` needs `signoff`, the project's sign-off tool, which this project requires and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending, with its reason. It also needs ngspice with
XSPICE and the Icarus bridge, Icarus Verilog, Magic, Netgen and KLayout, a Python with the klayout
module ($PYTHON_EXE) for the layout script, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run`
checks for these and runs `make test`.

More targets are run by hand and recorded, not run in CI:

    make layout      # build/layout/ctia_core.gds from layout/ctia_core.py
    make flow        # the sequencer through the OpenROAD flow, its figures and doc/seq_routed.png
    make crossings   # each block's shortest bench at the corner crossings (sweeps/crossings.toml)
    make mismatch    # the channel at csel 0 over 20 mismatch samples (sweeps/mismatch.toml)
    make records     # the model's transfer curves and burst, the dark output (sweeps/records.toml)

## 4. Files

The repository is laid out as the following table shows.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| layout/ | the CTIA core's layout script (klayout.db with the kit's PCells) and its picture's script |
| rtl/ | the sequencer, its d_cosim wrapper and its self-checking testbench |
| model/ | the real-number model of the macro (dhow_ramp_rnm.sv) and its stimulus-driven testbench |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, the flow script and its figures |
| benches/ | ngspice decks; rig.inc is the channel's surroundings (supplies, photodiode, MCU) and seq_drive.inc the cosimulated sequencer with its standard-cell drivers. sh_tran.sp, the hold's read transient on its own, is not a sign-off bench and is run by hand with a corner's model header |
| meas/ | ramp fit, loop-gain extraction, the benches' post scripts, the model bench and the model's records |
| tests/ | unit tests of meas/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (dhow_ramp.toml, ctia_core.toml), the locked limits and the pending list |
| sweeps/ | configurations of the crossing, mismatch and model-record sweeps, outside CI |
| doc/ | design notes, the review tables, the crossing and mismatch records, the ramp plot and the core's layout picture |
