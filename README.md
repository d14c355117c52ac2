# dhow-ramp

```
              avdd 3.0-3.6 V                                                     dvdd 1.2 V
            +------------------------------- dhow_ramp -------------------------+  dhow_seq
            | dhow_core                                                          |  (SystemVerilog)
 din   -----+--[ctia_core A]-- out ---[sh_pair A: Cs_r, Cs_e]--+                 |  clk rst_n en
            |   Cdec, Cf (csel)                               |  inn, vout      |  dual tint[1:0]
 din_b -----+--[ctia_core B]-- out_b -[sh_pair B: Cs_r, Cs_e]--+--[sh_hold]-----+--> vout (10 pF)
            |   Cdec, Cf (csel_b); reset while pd_b              sh_amp, az,     |
 vdet  -----+-- drst of both cores                              vcm hold, pin sw|  held[2:0]
 ibias -----+-> bias_gen: master -> vbn vcn vcp of A, of B (cut by pd_b); vbsh vcm|
            | dvdd_ok -> safe;  21 x lvlshift 1.2 V -> avdd  <--------------------+-- pd pd_b rst drst
            +--------------------------------------------------------------------+   top/in/out_r,e of
                                                                                      A and of B, az
```

dhow-ramp is a photodiode readout channel for a low-power microcontroller, built as a hard macro
on IHP SG13G2. A self-biasing AC-coupled capacitive transimpedance amplifier (CTIA) integrates the
detector current on one of four feedback capacitors (0.25, 0.5, 1 or 2 pF), so a full-scale ramp
of 1.2 V takes 10 us at the shortest integration time, and 2, 4 or 8 times longer at the others.
A flip-around sample-and-hold stores the level just after reset release and
the level at the end of the ramp and shows them in turn on vout, whose difference the MCU's ADC
converts. A second channel (din_b, its own setting csel_b) reads a second photodiode in the same
conversion: smoke-chamber forward and back scatter, or two heart-rate wavelengths. Its CTIA
samples on the same edges, and the one hold amplifier reads the four levels in turn. The static
pin dual selects the mode; in single mode channel B is held in reset with its bias branches cut.
The analog runs on sg13_hv devices from a 3.0 to 3.6 V supply, the sequencer on the 1.2 V core
supply, from -40 to 85 C.

At reset the amplifier's output is shorted to its input, so it settles at its own trip point,
while a 10 pF decoupling capacitor (Cdec) holds the difference from the detector bias vdet. The
amplifier's offset and trip-point drift therefore never reach the detector or the slope.

## 1. Blocks

The diagram above is the channel. Its blocks are listed in the following table, each in one file
under spice/.

| block | what it is |
|---|---|
| ctia_amp | PMOS-input cascode common-source amplifier, 20 uA |
| ctia_net | Cf bank of 15 unit cells with switches on both plates, reset and detector-reset switches with dummies, Cdec |
| ctia_core | ctia_amp and ctia_net, drawn (layout/ctia_core.py); placed twice, channel A and channel B |
| sh_pair | one channel's hold capacitors Cs_r and Cs_e (0.2 pF), their top, input and output switches, break-before-make gates and slow turn-off drives (gates in sh_gates.spice); placed twice |
| sh_hold | sh_amp, the unity-gain switch az, the vcm hold, the output switch that joins the pin while az is off, and the interlock that lets an output switch close only while az and every other output switch of both pairs are off |
| sh_amp | two-stage Miller amplifier, 41 uA, driving 10 pF |
| bias_gen | bias generator from a 1 uA input: a master, and each CTIA's own load and cascode branches (vbn, vcn, vcp), channel B's cut by pd_b; power-down |
| dvdd_ok | core-supply detector: forces the safe state while dvdd is absent |
| lvlshift | cross-coupled level shifter from 1.2 V, with a safe input |
| dhow_core | both channels, the hold stage, the bias and the csel decodes, from the shifters' avdd-level commands |
| dhow_ramp | the analog top: dvdd_ok, 21 shifters and dhow_core |

rtl/dhow_seq.sv is the sequencer. en low or rst_n low puts it into power-down at once, and the
release passes a two-flop synchroniser, so every wake-up runs its full 80 clocks (8 us). The
static inputs tint[1:0] set the window between the two samples to 97 x 2^tint clocks (9.7, 19.4,
38.8 or 77.6 us at 10 MHz), and a conversion takes 69 + 97 x 2^tint clocks; the table is at the
head of the source. The datasheet gives the channel at the longest window and with a photodiode
of up to 50 pF.

In dual mode both channels release, sample and end on the same edges, and the reads run A reset,
A end, B reset, B end with a re-zero between reads, so a conversion takes 137 + 97 x 2^tint
clocks (23.4 us at tint 0); held[2] is 0 while channel A's level is on vout and 1 for B's. The
mode of the next conversion is taken from dual after each conversion's last read. A change
switches channel B's bias branches there and waits a full wake (80 clocks) before the next reset
release, because switching them moves the shared master line and channel A's load current for
several microseconds. So a change of dual never spoils a conversion and takes effect at the next
one, 8 us late; single mode with dual low keeps the timing, the current and the figures of the
one-channel channel.

model/dhow_ramp_rnm.sv is a real-number model of the macro, both channels, in SystemVerilog that
can stand in for the transistors in a system simulation. Its parameters (reset level, feedback
capacitance, release step, loop lag, leakage, output floor, the reads' gain and offset, wake-up)
come from short block runs of ctia_core and of sh_pair with sh_hold at each corner and setting
(meas/model_bench.py), and its end-of-ramp reads are compared with the transistors' in a dual
and a single conversion (row model_agree). The sequencer has a self-checking Icarus testbench
around the model (rtl/dhow_seq_tb.sv, rows seq_bench and seq_reset) and goes through the kit's
stock OpenROAD flow on sg13g2_stdcell by one script (flow/seq_flow.sh, rows seq_setup, seq_hold
and seq_route; doc/seq_routed.png).

The channel benches replay the sequencer's outputs: rtl/dhow_seq_record.sv runs dhow_seq in
Icarus on the benches' clock and stimulus and writes each output as an ngspice source (make
rtl), which drives the macro through the same standard-cell buffers as the cosimulation. A
replayed conversion takes half the simulation time of a cosimulated one, since no time points
fall on the clock's edges, and reads the same gain to 6 ppm (doc/design-notes.md, section 10).
The pd bench cosimulates the sequencer through d_cosim (benches/rig_cosim.inc).

## 2. Results

Every figure is simulated in ngspice with the kit's models at the corners tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C), the CTIA core from its extracted layout
(capacitance only) and every other block from its schematic, or comes from the real-number model
or the sequencer's Icarus and OpenROAD runs where the source column says so. signoff's own table
labels the channel's runs "schematic" because not every block is drawn. doc/datasheet.md holds
every figure with its conditions.

<!-- results: generated by doc/make_datasheet.py -->
The tables below are generated by doc/make_datasheet.py from spec/values.csv of the CI run of commit 210ccc6, as the datasheet's are.

| parameter                                                       | conditions                    | min     | typ (tt)         | max    | unit    | limit                 | source                       | result        |
|-----------------------------------------------------------------|-------------------------------|---------|------------------|--------|---------|-----------------------|------------------------------|---------------|
| Integral nonlinearity (inl)                                     | csel 0 to 3, every corner     | 0.0557  | 0.0557 to 0.138  | 0.217  | % FS    | at most 1             | extracted core               | met           |
| Integral nonlinearity, stretch row (inl_stretch)                | csel 0 to 3, every corner     | 0.0557  | 0.0557 to 0.138  | 0.217  | % FS    | at most 0.5 (stretch) | extracted core               | met (stretch) |
| Slope ratio, csel 0 over csel 3 (slope_ratio)                   | every corner                  | 7.93    | 7.96             | 7.97   | -       | 7.76 to 8.24          | extracted core               | met           |
| Slope ratio over mismatch (slope_ratio_mismatch)                | 20 mismatch samples at tt     | 7.95    | 7.96 (mean)      | 7.98   | -       | 7.76 to 8.24          | extracted core               | met           |
| Gain, read difference over charge / nominal Cf (gain_tt)        | csel 0 to 3, tt only          | -       | 0.978 to 0.982   | -      | -       | 0.97 to 1.03          | extracted core               | met           |
| Gain at the corners (gain_corners)                              | csel 0 to 3, every corner     | 0.891   | 0.978 to 0.982   | 1.09   | -       | 0.85 to 1.15          | extracted core               | met           |
| Detector debiasing over the ramp (debias)                       | csel 0 to 3, every corner     | 0.286   | 0.306 to 1.18    | 1.35   | mV      | at most 3 (stretch)   | extracted core               | met (stretch) |
| CTIA loop phase margin (ctia_pm)                                | csel 0 to 3, every corner     | 79.4    | 81.3 to 84.0     | 85.8   | deg     | at least 55           | extracted core               | met           |
| Hold amplifier loop phase margin (sh_pm)                        | every corner                  | 76.4    | 81.5             | 87.2   | deg     | at least 55           | schematic                    | met           |
| CTIA input noise density at 1 kHz, .noise estimate (ctia_noise) | every corner                  | 44.7    | 52.0             | 58.1   | nV/rtHz | at most 100           | schematic                    | met           |
| Wake-up, power-down release to reset release (wake_time)        | every corner                  | 8.00    | 8.00             | 8.00   | us      | at most 20            | extracted core               | met           |
| First conversion after wake-up against the third (wake_settle)  | every corner                  | 0.00790 | 0.0123           | 0.0312 | % FS    | at most 0.2           | extracted core               | met           |
| Bias start-up at power-on (startup)                             | 10 us avdd ramp, every corner | 2.23    | 2.34             | 2.69   | us      | at most 20            | extracted core               | met           |
| Analog supply current, active (active_current)                  | csel 3, tt only               | -       | 71.2             | -      | uA      | at most 160           | extracted core               | met           |
| Analog supply current, power-down (pd_current)                  | avdd only, ff_hot             | -       | -                | 20.6   | nA      | at most 100           | extracted core               | met           |
| Model against transistors, end of ramp (model_agree)            | csel 0 to 3, every corner     | 0.00824 | 0.0223 to 0.0340 | 0.0461 | % FS    | at most 1             | model against extracted core | met           |

| setting          | quantity                                         | min               | typ (tt) | max             | unit | limit     | source                       | result |
|------------------|--------------------------------------------------|-------------------|----------|-----------------|------|-----------|------------------------------|--------|
| csel 0 (0.25 pF) | end-of-ramp read difference, model - transistors | 0.0251 (ss_cold)  | 0.0340   | 0.0412 (ff_hot) | % FS | at most 1 | model against extracted core | met    |
| csel 1 (0.5 pF)  | end-of-ramp read difference, model - transistors | 0.0109 (ss_cold)  | 0.0249   | 0.0461 (ff_hot) | % FS | at most 1 | model against extracted core | met    |
| csel 2 (1 pF)    | end-of-ramp read difference, model - transistors | 0.00824 (ss_cold) | 0.0223   | 0.0420 (ff_hot) | % FS | at most 1 | model against extracted core | met    |
| csel 3 (2 pF)    | end-of-ramp read difference, model - transistors | 0.0107 (ss_cold)  | 0.0271   | 0.0379 (ff_hot) | % FS | at most 1 | model against extracted core | met    |

| parameter                                                       | conditions                       | min   | typ (tt) | max | unit | limit      | source                     | result |
|-----------------------------------------------------------------|----------------------------------|-------|----------|-----|------|------------|----------------------------|--------|
| Self-checking bench around the model, failed checks (seq_bench) | Icarus                           | -     | -        | 0   | -    | at most 0  | RTL with the model, Icarus | met    |
| Outputs unknown after reset (seq_reset)                         | Icarus                           | -     | -        | 0   | -    | at most 0  | RTL with the model, Icarus | met    |
| Worst setup slack (seq_setup)                                   | slow and fast corners, 5% derate | 9.22  | -        | -   | ns   | at least 0 | routed sequencer, OpenROAD | met    |
| Worst hold slack (seq_hold)                                     | slow and fast corners, 5% derate | 0.137 | -        | -   | ns   | at least 0 | routed sequencer, OpenROAD | met    |
| Routing, design-rule and antenna violations (seq_route)         | routed                           | -     | -        | 0   | -    | at most 0  | routed sequencer, OpenROAD | met    |

Rows of the project's own configuration, past the specification:

| parameter                                                                  | conditions              | min     | typ (tt)           | max     | unit | limit                   | source         | result |
|----------------------------------------------------------------------------|-------------------------|---------|--------------------|---------|------|-------------------------|----------------|--------|
| Crosstalk into B's read, A at full scale and over-range (crosstalk_b_by_a) | csel 0, every corner    | 0.00309 | 0.00309            | 0.00994 | % FS | at most 0.1, own bound  | extracted core | met    |
| Crosstalk into A's read, B at full scale and over-range (crosstalk_a_by_b) | csel 0, every corner    | 0.00786 | 0.00786            | 0.0165  | % FS | at most 0.1, own bound  | extracted core | met    |
| Integral nonlinearity at tint 3 (inl_tint3)                                | csel 0, tt only         | -       | 0.153              | -       | % FS | at most 1, own bound    | extracted core | met    |
| Gain at tint 3 (gain_tint3)                                                | csel 0, tt only         | -       | 0.977              | -       | -    | 0.97 to 1.03, own bound | extracted core | met    |
| Channel A's gain, dual against single mode (dual_gain_a)                   | csel 0, 3, every corner | 0.00188 | 0.00759 to 0.00815 | 0.0120  | %    | at most 0.2, own bound  | extracted core | met    |
| Channel B's gain, dual against single mode (dual_gain_b)                   | csel 0, 3, every corner | 0.00230 | 0.00508 to 0.00554 | 0.0469  | %    | at most 0.2, own bound  | extracted core | met    |
| Channel A's integral nonlinearity, dual mode (dual_inl_a)                  | csel 0, 3, every corner | 0.0751  | 0.0751 to 0.148    | 0.229   | % FS | at most 1, own bound    | extracted core | met    |
| Channel B's integral nonlinearity, dual mode (dual_inl_b)                  | csel 0, 3, every corner | 0.0205  | 0.0355 to 0.264    | 0.521   | % FS | at most 1, own bound    | extracted core | met    |
| Analog supply current, dual mode (active_current_dual)                     | csel 3, tt only         | -       | 93.7               | -       | uA   | at most 100, own bound  | extracted core | met    |
| Pair B's output switch held off inside A's read (interlock)                | tt only                 | -       | 0.000151           | -       | V    | at most 0.3, own bound  | schematic      | met    |

<!-- end of results -->

The gain at the slow and fast corners follows cap_cmim, which moves by about 10% there. At tt the
gain at csel 0 is set by the extracted strays across the 0.25 pF capacitor (the unit's own fringe
of 2.8 fF and 0.8 fF of wiring). ctia_noise is an estimate from .noise, since ngspice has no
periodic noise analysis and its devices are silent in transient. The drawn CTIA core measures
176.4 x 136.0 um (23,992 um2) and is shown in doc/ctia_core_layout.png; signoff/ctia_core.toml
judges its DRC, LVS, extraction and loop on the extracted core. The crossings of the corner
ranges and the channel's mismatch run are recorded in doc/crossings.md.

## 3. Use

Two commands cover the work:

    make sim     # draws the CTIA core, builds the sequencer, runs the channel at tt (four settings, and tint 3), writes build/sim/ramp.png
    make test    # unit tests of the measurements, then `signoff run` on every configuration in signoff/

Both make the Python environment they need (build/venv, with NumPy and matplotlib) on first use.
`make test` needs `signoff`, the project's sign-off tool, which this project requires and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending, with its reason. It also needs ngspice with
XSPICE and the Icarus bridge, Icarus Verilog, Magic, Netgen and KLayout, a Python with the klayout
module ($PYTHON_EXE) for the layout script, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run`
checks for these and runs `make test`. In the CI run of commit 210ccc6 (`bash .ci/run` in a fresh
clone with an empty HOME, 8 cores), both configurations ended SIGNOFF PASS, and `make test` took
1831 s (30.5 minutes; dhow_ramp.toml spec 1446 s, faults 329 s), over the 30 minutes the project
aims at (doc/design-notes.md, section 10); the results above and doc/datasheet.md come from that
run. Runs of 9a31a8a and b660eaf, with the same figures but for model_agree, took 2006 and 2109 s,
and one with 16 simulations on the 8 cores (commit 23067e8) 2078 s. Against the one-channel CI run of commit
2a49952, single mode's figures are unchanged within their run-to-run spread: inl 0.056 to 0.217%
(was 0.070 to 0.274%), gain at tt 0.978 to 0.982 (0.978 to 0.983), gain at the corners 0.891 to
1.09, slope ratio 7.93 to 7.97, ctia_pm 79.4 to 85.8 deg, wake_settle 0.008 to 0.031% (0.012 to
0.043%), debias 0.29 to 1.35 mV (0.36 to 1.35). Where the second channel changed the circuit, the
figures moved by design: sh_pm 76.4 to 87.2 deg (69.3 to 83.8; the hold stage's output switch),
ctia_noise 44.7 to 58.1 nV/rtHz (40.8 to 51.1) and startup 2.23 to 2.69 us (1.87 to 2.53; each
CTIA's own bias branches), active current 71.2 uA (68.3; the 2 uA master, channel A's own vbn
branch, and the first conversion after a wake charging the pin from 0 V), pd_current 20.6 nA
(15.2; channel B's leakage at ff_hot), and model_agree at most 0.046% (0.079%; the model keeps
vout during az and limits a read's fall to the output stage's slew).

More targets are run by hand and recorded, not run in CI:

    make layout      # build/layout/ctia_core.gds from layout/ctia_core.py
    make flow        # the sequencer through the OpenROAD flow, its figures and doc/seq_routed.png
    make crossings   # each block's shortest bench at the corner crossings (sweeps/crossings.toml)
    make mismatch    # the channel at csel 0 over 20 mismatch samples (sweeps/mismatch.toml)
    make records     # the model's transfer curves and burst, the dark output, the channel at tint 3
                     # (sweeps/records.toml), the detector-capacitance record (sweeps/detector.toml)
    make wake-sweep  # the wake bench with the sequencer recorded for 5, 8 and 10 us (sweeps/wake.toml)
    make seq-sim     # the sequencer's self-checking testbench around the model, in Icarus
    make datasheet DATASHEET_RUN="..."   # doc/datasheet.md, its timing, dual and ramp plots and this file's results from a sign-off run

## 4. Files

The repository is laid out as the following table shows.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| layout/ | the CTIA core's layout script (klayout.db with the kit's PCells) and its picture's script |
| rtl/ | the sequencer, its d_cosim wrapper, its self-checking testbench and the recorder of its outputs for the replaying benches |
| model/ | the real-number model of the macro (dhow_ramp_rnm.sv) and its stimulus-driven testbench |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, the flow script and its figures |
| benches/ | ngspice decks; rig_base.inc is the channel's surroundings (supplies, both photodiodes, MCU), rig.inc adds the macro driven by the sequencer's recorded outputs (replay.inc) and rig_cosim.inc the macro with the cosimulated sequencer (seq_drive.inc); dual.sp and crosstalk.sp run both channels, sh_tran.sp the hold stage's reads of both pairs |
| meas/ | ramp fit, loop-gain extraction, the benches' post scripts, the model bench and the model's records |
| tests/ | unit tests of meas/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (dhow_ramp.toml, ctia_core.toml), the locked limits and the pending list |
| sweeps/ | configurations of the crossing, mismatch, model-record, detector and wake sweeps, outside CI |
| doc/ | datasheet and its generator, design notes, the review tables, the crossing and mismatch records, the plots and the core's layout picture |
