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

Every figure below comes from the schematics (no block is drawn yet), simulated in ngspice at the
corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C). The runs were
`signoff sim signoff/dhow_ramp.toml channel ratio wake pd ctia_loop ctia_noise sh_loop startup`
on the current sources; the channel figures are for full-scale input at each of the four settings.
The worst value over the runs is given, with where it occurs.

| row | limit | worst (schematic) | at |
|---|---|---|---|
| inl (channel.inl_pct) | at most 1% FS | 0.21% | ss_cold, csel 2 |
| inl_stretch | at most 0.5% FS | 0.21% | ss_cold, csel 2 |
| slope_ratio (ratio.slope_ratio) | 7.76 to 8.24 | 7.977 to 7.999 | ff_hot / tt |
| slope_ratio_mismatch, 20 samples | 7.76 to 8.24 | 7.984 to 8.012 | tt |
| ctia_pm (ctia_loop.pm_deg) | at least 55 deg | 76.8 deg | ss_cold, csel 3 |
| ctia_noise (ctia_noise.vn_1k_nv, .noise estimate) | at most 100 nV/rtHz | 52.4 nV/rtHz | ff_hot |
| wake_time (wake.t_wake_us) | at most 20 us | 15.0 us | every corner |
| wake_settle (wake.settle_err_pct, csel 0) | at most 0.2% FS | 0.0068% | ff_hot |
| pd_current (pd.i_avdd_na) | at most 100 nA | 15.8 nA | ff_hot |
| active_current (channel.i_avdd_ua) | at most 160 uA | 78.4 uA | tt, csel 3 |
| debias (channel.debias_mv) | at most 3 mV (stretch) | 0.99 mV | ff_hot, csel 3 |
| gain_tt (channel.gain) | 0.97 to 1.03 | 0.9922 to 0.9924 | tt, csel 0 to 3 |
| gain_corners (channel.gain) | 0.85 to 1.15 | 0.903 to 1.101 | ss_cold / ff_hot |
| sh_pm (sh_loop.pm_deg) | at least 55 deg | 69.3 deg | ff_hot |
| startup (startup.t_bias_us) | at most 20 us | 2.74 us | ff_hot |
| model_agree, seq_* | | not built | signoff/pending |

The gain at the slow and fast corners follows cap_cmim, which moves by about 10% there. The ramp
and its residual from the least-squares line at tt are in doc/ramp.png. The active current is
78.4 uA: CTIA 30, hold amplifier 41, bias 6 and the 1 uA input. ctia_noise is an estimate from
.noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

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

Three more targets are run by hand and recorded, not run in CI:

    make layout      # build/layout/ctia_core.gds from layout/ctia_core.py
    make crossings   # each block's shortest bench at the corner crossings (sweeps/crossings.toml)
    make mismatch    # the channel at csel 0 over 20 mismatch samples (sweeps/mismatch.toml)

## 4. Files

The repository is laid out as the following table shows.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| layout/ | the CTIA core's layout script (klayout.db with the kit's PCells) and its picture's script |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks; rig.inc is the channel's surroundings (supplies, photodiode, MCU) and seq_drive.inc the cosimulated sequencer with its standard-cell drivers. sh_tran.sp, the hold's read transient on its own, is not a sign-off bench and is run by hand with a corner's model header |
| meas/ | ramp fit, loop-gain extraction and the benches' post scripts |
| tests/ | unit tests of meas/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (dhow_ramp.toml, ctia_core.toml), the locked limits and the pending list |
| sweeps/ | configurations of the crossing and mismatch sweeps, outside CI |
| doc/ | design notes, the review tables, the crossing and mismatch records, the ramp plot and the core's layout picture |
