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
| ctia_amp | PMOS-input cascode common-source amplifier, 30 uA |
| ctia_net | Cf bank of 15 unit cells with switches on both plates, reset and detector-reset switches with dummies, Cdec |
| ctia_core | ctia_amp and ctia_net |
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

RESULTS_TABLE

## 3. Use

Two commands cover the work:

    make sim     # builds the sequencer, runs the channel at tt at all four settings, writes doc/ramp.png
    make test    # unit tests of the measurements, then `signoff run` on every configuration in signoff/

`make test` needs `signoff`, the project's sign-off tool, which this project requires and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending, with its reason. It also needs ngspice with
XSPICE and the Icarus bridge, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with
NumPy (matplotlib for the plot). `.ci/run` installs the Python packages into build/venv and runs
`make test`.

## 4. Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks; rig.inc is the channel's surroundings (supplies, photodiode, MCU) and seq_drive.inc the cosimulated sequencer with its standard-cell drivers |
| meas/ | ramp fit, loop-gain extraction and the benches' post scripts |
| tests/ | unit tests of meas/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, the review tables and the ramp plot |
