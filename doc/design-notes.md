# dhow-ramp design notes

Each entry is a design failure met while building the channel: what failed, the cause and the fix.
Figures are from schematic simulations at the corner named.

## 1. Bias generator

| what failed | cause | fix |
|---|---|---|
| vbsh 6% low | the NMOS copy (2u/20u) had the reference's W/L but another L | copies identical to the reference device |
| vcm took 7.6 us to start at ss_cold | the PMOS divider carried only 0.23 uA at -40 C | 2u/20u devices, 1.9 us |
| A cascode generator could rest with vcn at zero | every path to vcn ran through a cascode | one NMOS copy is left uncascoded, so no start-up circuit is needed |
| A 5 us wake left the first conversion 0.71% FS (ff_hot) and 0.21% (tt) off the third, against 0.1% (`make wake-sweep`, csel 0; ss_cold 0.008%) | after the 1 uA has charged vbn to threshold, vbn settles with a time constant of about 0.9 us: 3.9 mV (ff_hot) and 1.3 mV (tt) short 5 us after pd release, from a bias-only transient of bias_gen with the CTIA core in reset. vbn carries the reference and its two copies (6u/60u each, identical so that vbsh is exact) besides the 20u/10u load, and the 1 uA sets the gm that charges them | WAKE of 80 clocks (8 us), the shortest of the three candidates with half the specification's margin: 0.012 / 0.017 / 0.042% FS (ss_cold / tt / ff_hot); 10 us gave 0.008 / 0.007 / 0.010%. Copies of 2u/20u settle vbn to 0.02 mV in 5 us but move vbsh by -8 mV, vcn by -27 mV and vbp by +30 mV at ff_hot (the other L changes their current, the first failure of this table), and a boost of the 1 uA cannot shorten a tail whose time constant is set by that same current, so neither was taken |
| With one shared vbn, vcn and vcp, a channel over-ranged to twice full scale moved the other's read difference by 0.139% FS (B by A) and 0.112% (A by B) at tt, csel 0 (crosstalk bench with both channels on the old lines); the other's load current fell 16 to 19% while the over-ranged output sat at 0 V (bias-only transient) | the over-ranged CTIA's load goes into deep triode, whose gate takes charge from vbn (vbn -22 to -28 mV) and whose cascode kicks vcn (-0.37 to -0.45 V) (design review B1) | each CTIA has its own vbn, vcn and vcp branch of 1 uA from the master; in the bias-only transient the victim's load current moves 0.005% |
| First cut with separate branches: the load still 97% low 8 us after pd fell (tt) | 6u/60u and 4u/40u copies with their own cascode bias made three lines of 5.5, 3.3 and 1.7 pF, each charged from its rail by 1 uA, one after the other | narrow long units (flicker follows L), vcp's sink copied from the vcn stack, no PMOS cascodes, PMOS master at 2 uA: 0.05% worst at 8 us |
| Followers across 2 MOhm in each diode link oscillated (ff_hot) or overshot vbp by 1 V | the vbn loop couples through vcn to the CTIA load; the pin node is at avdd in power-down | dropped |
| One-unit PMOS master: 1.9% at 8 us (ff_hot, single mode) | vbp carries seven units of gate | two units, 0.05% |
| An over-ranged B moved A's load by 0.19% (ss_cold) | the NMOS switch on vcn_b cut off when vcn_b kicked to 2 V, so B's PMOS copy went into triode and moved vbp | CMOS switch, 0.007% |
| Switching pd_b moved vbp by 0.1 V and channel A's load current by up to 8.6%, settled within 0.03% after 5 us and 0.0003% after 8 us (ff_hot) | B's copies move between triode and saturation on the master line; a compensating device halved the peak but did not remove it | pd_b changes only between conversions, followed by a full wake before the next release (section 6) |

## 2. CTIA

| what failed | cause | fix |
|---|---|---|
| Integrating-loop time constant 22.5 ns at csel 0, ff_hot (budget 20 ns) | M1 300u/0.8u reaches only gm/Id of about 15 at 85 C | M1 L = 0.5u, 19.4 ns |
| A0 of 1980 at the top of the ramp, ff_hot | drain-to-bulk conductance of the NMOS cascode at 2.5 V drain-source | cascode L = 2u and a 120u/1u PMOS cascode, A0 2900 |
| 5 fC release charge with an 8u reset switch and a half-size dummy | g, with Cdec on it, takes more than half the channel charge | 4u switch with a 0.55 dummy, 0.6 fC or less |
| 14 mV kick on out at release (0.9% at the first ramp point) | the reset switch's fb-side charge lands on out | a 0.33 dummy on the fb side, 0.14% |
| Release step of -0.72% FS (tt) and -0.87% (ff_hot) at csel 0 in the channel; out settles 9.8 mV above its reset level | the dummies had been trimmed with 1 ns bench edges; with the shifters' 0.2 to 0.3 ns edges g takes less of the reset switch's charge, so the 0.55 g-side dummy removed 1.8 fC too much | g-side dummy retrimmed in the channel to 0.49 of the switch; -0.13% to +0.19% over the corners |
| 0.7 fC left on din at release | the drst NMOS dummy hung on drstb, which the driver switches a gate delay before drst, so it drew its charge from vdet through the still-closed switch | the dummy has its own inverter from drst |
| 7 mV dip on out at the release instant at csel 3 (-0.60% at the first fit point) | the fb-side dummy on rst turned on 0.15 ns after the switch had put its charge on out | fb-side dummy driven by its own inverter from rstb and retrimmed to 1.6u; -0.18% |
| The CTIA drew 30 uA against the specification's 20 | the load had been sized for loop speed at csel 0 | load and cascode at 20x the bias replica; on the extracted core tau_int at csel 0 is 24.7 ns at ff_hot, within 30 ns, and inl 0.24% worst (CI run of ef3ba3b) |
| Loop bench phase of 150 deg at 1 Hz | a 1 TH hold inductor still couples into g as much as Cf does at 1 Hz | 1e15 H bench inductor |
| Phase-margin post rejected every integrating loop | the detector's 1 GOhm shunt puts a zero at DC, so the phase is +89 deg at 1 Hz | the margin is judged from the frequency where the loop gain peaks |
| On the extracted core with the strays across Cf cut, the channel (`signoff sim` channel, csel 0) read -0.39% FS at the release instant (ss_cold) and +0.31% 1 ns later (ff_hot), with the g-side dummy at 1.95u and the fb-side one at 1.6u | the fb strips now reach their trunk beside the fb-side dummies' gate lines (fb-rstb 0.68 fF, fb-rstf 0.53 fF, from 0.11 and 0.07); the g-side dummy moves the whole start of the ramp at every corner the same way, 0.7 / 1.2 / 1.7% FS per um (ss_cold / tt / ff_hot), so alone it balances at 0.37% (1.915u) | fb-side dummy 1.1u, which lifts the release instant by 0.29 / 0.41 / 0.55% and the ramp 1 ns later by 0.12 / 0.18 / 0.27%, then the g-side dummy 2.145u from both sensitivities: worst over the first 50 ns -0.24 / -0.08 / +0.24%, and -0.15% at csel 3, tt |
| INL 1.59% (csel 0) and 1.43% (csel 3) at tt with a 50 pF detector (`signoff sim sweeps/detector.toml channel`, extracted core), against 0.08 and 0.13% with the bench's 2 pF | the integrating loop starts the ramp 17 to 19 mV behind its line: beta = 0.97 Cf/(Cdet + Cf + 0.54 pF), 0.087 / 0.023 / 0.0048 at csel 0 with 2 / 10 / 50 pF (Cdec and Cgg in series 0.28 pF, din wiring 0.26 pF), gm1 0.42 mS (tt) and 0.36 mS (ff_hot) at 20 uA, and in the channel C_out close to Cf, so tau is about 125 ns at 50 pF at every setting; A0 16,100 (tt) and 3,050 (ff_hot) gives 1/(A0 beta) of 1.3 and 7.5% at csel 0 and 50 pF | none within the rows: beta is set by the detector and Cdec/(Cdec + Cgg) is already 0.97, C_out by Cf, and gm1 by the specification's 20 uA for the CTIA. M1 is near weak inversion, and a 600 um M1 changed tau by -5% (tt) and +1% (ff_hot) at 50 pF while costing 1.8 deg of phase margin at csel 3 (schematic loop bench). Only more current (tau about halves at 40 uA) or a longer window (tint) raises the largest detector, which the datasheet gives per setting and corner from the detector record |
| INL at tint 3 reads 0.21% FS against 0.08% at tint 0 (tt, csel 0, `signoff sim` channel) | the release step (about -1.8 mV) was trimmed against the loop-lag offset of the tint 0 slope (about +1.9 mV at a lag of about 16 ns); at tint 3 the slope, and with it that offset, is 8 times smaller, so the step remains | none needed within the 1% bound; the corners at tint 3 are in the records |

## 3. Sample-and-hold

| what failed | cause | fix |
|---|---|---|
| Read loop operating point 206 mV off | the held Cs_e floats on both plates, and the held vcm node too | bench-only 1e14 H inductors hold them at vcm and vin |
| Read loop at ff_hot: 57 deg phase at 1 Hz | leakage at inn (1.4 pA) outweighs a 1 TOhm path below 3 Hz | 1 GOhm from vout in the bench (1.4 mV offset, open at crossover) |
| End sample read straight after the reset sample: 0.67% error, top plate at 2.94 V | inn keeps top_r's turn-off charge and vout starts from the reset level | az re-zero for 10 clocks between the two reads; the conversion grows to 166 clocks |
| Reads took 0.64 to 0.78 us with vcm from bias_gen | the input pair kicks the weak vcm, and part of each kick leaks away | a vcm hold switch, opened with in_e, isolates the held reference with 2 pF |
| 1.23% error in a read transient | the bench left top_r's drive on through the end read | bench fixed |
| INL 1.19% at csel 0, ff_hot, from 1 ns spikes on out when top_r and in_r open | the shifter's complement arrives about 1 ns late, so the NMOS and PMOS halves let go apart; in_r's charge lands on the CTIA output because Cs_r floats | mirror-image gate ramps of about 95 ns (tt) built from one edge, input switches 0.5u; events 0.07% or less |
| Read difference error -0.033% (tt) with 10 ns top-switch ramps | not isolated; the error fell steadily as the ramps got slower | 95 ns ramps, -0.009% |
| A slow turn-on would have pushed Cs_e's re-track past the next release at ss_cold | the ramp resistor acted on both edges | turn-on clamps, 1 to 2 ns |
| 0.035% dip on out when in_r's free signal rose during the ramp (ff_hot) | 200 uA crowbar in the 1u/0.45u dead-time inverter, and the CTIA output follows the supply | 0.5u/2u inverter, 0.007% |
| sh_loop's operating point failed gmin and source stepping, then the transient fallback, at ff_hot (and at tt after the bias generator changed) once both pairs sat on inn | pair b's open switches leave nodes held only by leakage (gate-stack nodes, held plates); the read loop converged without pair b, and each loop converged alone | one loop solved at a time with the other's sources at 0, and rshunt 1e14 (10 fS a node, vout moves under 0.1 mV): no stepping failure at ss_cold, tt, ff_hot, ss_cold_hv or ff_hot_lv |

## 4. Level shifter and supply detector

| what failed | cause | fix |
|---|---|---|
| dvdd_ok stuck mid-rail drawing 13.7 uA | the first inverter's NMOS source was on the sense diode node, and its crowbar current starved the dvdd-gated device | inverter source to vss |
| dvdd_ok mid-rail at 6 uA after the operating point, 44 uA crowbar for ms | an off-PMOS leakage pull-up gave 0.2 pA at ss_cold, below gmin, and leakage spans four decades over the corners | its own nA reference from a four-diode PMOS stack, a mirror pull-up and a keeper |
| dvdd_ok releases safe 64 to 191 mV of dvdd before a shifter with its input high can turn on (ss_bcs: trip 0.667 V, on at 0.858 V), at the crossings and the locked corners; in the gap pd, rst and drst are off at the analog, which powers up (about 100 uA in the pd bench at ss_bcs, whose transient stops there) | the detector's dvdd-gated NMOS trips at nA, while the shifter's pull-down must overcome its latch PMOS at tens of uA, so the two thresholds lie apart and do not track | pd, rst and drst shifters take their command inverted and are read at yb, so their latch holds those controls on through the gap (pd at ss_bcs 1.24 nA); no small change of either block closes 190 mV, so the gap was closed by a replica trip (next rows) |
| a replica of the shifter's legs and latch, with input at dvdd and enabled by the sense trip, flipped by slow creep near its bare threshold, 11 mV of dvdd below where a shifter released by safe turns over (ff_hot, legs as the shifter's) | a latch held near its threshold for the whole ramp flips where a freshly released one cannot yet | first a 300 um NMOS sink on r2, on until the replica flips (gap 0.15 to 0.24 mV, but the trip rose by up to 73 mV, to 0.884 V at ss_cold_hv against the 0.9 V limit, and its channel charge pulled its inner nodes to -0.46 V as it turned off); then the replica's input leg at 3/4 of the shifter's, so it flips a little above the bare threshold: gap 1.5 to 4.9 mV at the seven corners, trip up 0.60 to 0.86 V |
| dvdd_ok bench stops with 'timestep too small' at a trip or at the shifters' release, trouble at node avdd, in 4 of 12 trial runs (four leg widths at three corners), at points that move with any change of the netlist, of the saved vectors or of the solver | Newton fails to converge even at the smallest step during the slow nA regenerations; the cause in the models was not found. KLU stopped 2 of 12; trap, a 20 ns maximum step, itl4 100, bypass 0, rshunt and cshunt were no better | the bench sets reltol 1e-5, at which none of 24 trial runs (sparse and KLU) and none of the seven corner runs stopped |


## 5. Channel

| what failed | cause | fix |
|---|---|---|
| Channel operating point failed (NaN) | with pd on, or with every control low as the sequencer's bridges give at t = 0, many nodes are held only by off devices | the channel benches power the analog supply up from 0 V, as a real start does, and enable after 2 us |
| The channel at ss_cold ran 4 us in 15 minutes | the default sparse solver spent 33 ms a factorisation on 3,600 equations, and the detector bias, present before avdd, fed the analog rail through junctions | KLU in the transient decks (25 times faster), and the detector bias rises with avdd |
| Slope ratio read 7.77 at tt | the mean input current included the detector capacitance's displacement current from the switch charge at release and at the end sample | the current is averaged over the middle 80% of the ramp; 7.998 |
| Gain read 0.1 to 0.3% low | the input charge was integrated on a uniform 1 ns grid, which misreads the sub-ns current spikes at din | integrated on the simulator's own points |
| Ratio and power-down decks failed after alterparam and reset | the cosimulated sequencer does not survive a reset ("mismatched co-simulator input counts") | the ratio runs the 0.25 pF and 2 pF channels side by side on one sequencer; power-down runs its three supply orders as stretches of one transient |
| channel, ratio, wake and startup reached their first point only through ngspice's transient fallback, after gmin and source stepping had failed (singular matrix at an idle Cf plate, ss_cold) | at zero supply the nodes between off switches have no conductance; the detector bias (startup) and the 1 uA reference were also driven while avdd was 0 | every source that feeds the circuit is 0 V or 0 A at t = 0, so all nodes at 0 V is the operating point, and the decks start from it with tran uic; no fallback note in the channel, pd, ratio and startup runs at ss_cold, ff_hot and tt |
| With the core supply ramped together with avdd, rst_h dropped for 1.5 ns at 0.99 us (ss_cold), and the channel post took that as the reset release (inl read 88%) | dvdd_ok released safe near the end of the ramp; a safe-on output is y OR safe, and the shifter's y rises only after safe has let its latch go | the core supply comes up in the first 100 ns, before avdd, as in the decks before; the same 1.5 ns dip of pd, rst and drst remains when dvdd comes up late (pd bench), where the sequencer holds the channel in power-down for the whole wake anyway |
| The ratio bench cost about 290 core-seconds a run (two whole macros through the sequencer, 27.8 us), about 6,700 over its 23 CI runs | it simulated the S/H, the supply detector and the sequencer, none of which bear on the slope | two CTIA cores, each with its own bias_gen, reset and csel drivers and the S/H's tracking capacitors on out, driven from 1.2 V bench sources: 12 to 14 core-seconds a run, slope_ratio 7.963 / 7.966 / 7.934 (tt / ss_cold / ff_hot, extracted core, `signoff sim` ratio) against 7.963 at tt before |
| The cut ratio bench, started from its operating point in reset, stopped in 1 of 20 mismatch samples at tt: dynamic and true gmin stepping, source stepping and the transient fallback all failed | an operating point with two cores and their bias loops found from no start | powered up from 0 V with tran uic, as the other benches are; a release at 3 us comes before the bias is up at ss_cold, 5 us still reads 0.03% high, and 8 us reads the same as the operating-point start to 1e-4 |
| The pd bench ran 90 us of the whole macro (212 to 241 core-seconds at ff_hot) | 20 to 30 us settling stretches and 10 us windows | 52 us, with windows at 28 to 30, 40 to 50 and 50 to 52 us (131 to 167 core-seconds): absent 13.0, late 15.2, present 14.7 nA against 12.7, 15.7, 14.5 nA in the 90 us run. The late figure still creeps up by about 0.5 nA between 50 and 90 us |
| The first clean-clone CI run after the wake sweep gave no channel, wake or pd figure ("there is no file build/rtl/wake_50/dhow_seq_cosim.vvp") | benches/seq_drive.inc picks the sequencer's build with .if on wake_sweep, and signoff requires every file that a d_cosim card names to exist, in branches that ngspice does not take too; the sweep's builds had only been made by its own target | make rtl builds the sequencer at the three candidate counts beside the product's |

## 6. Logic

| what failed | cause | fix |
|---|---|---|
| Icarus 13 refused a named assignment pattern for a packed-struct constant | a tool limit | a concatenation constant |

| seq_sim's read check failed at time 0 | the model's defaults had moved to the typical corner's block runs, with unequal read gains and offsets | the expected read is GAIN_E Q/Cf + OFFS_R - OFFS_E; 0.35 mV is left at csel 0, inside the 1.2 mV tolerance |
| Under the planted held fault the checkers' self-test failed, so the command crashed instead of counting | the self-test used dhow_seq as its clean reference | the self-test replays the checker's own table and never compiles the sequencer |
| The checker never armed when en started at 0, and lost the first pd measurement | no event fires at time 0, and the last-seen outputs stayed unknown until the first change | arming waits on the level; the last-seen outputs are updated at every edge |
| Icarus refused a string ternary and printed a package's time in ps | tool limits | if/else into string variables; time taken in each module |
| Icarus printed "sorry: constant selects in always_* processes" for the dual sequencer | always_comb wrote fields of drive_next and read them back | B's pd_b and track switches are added by continuous assigns through functions |
| The bench's mode check passed a conversion that had wrongly read B | it filed B reads under the checker's conversion count, which follows the expected period | conversions are counted from rst's falling edges and reads from held alone |
| seq_sim took 105 s with the dual cases | the five unknown-start sequencers ran for the whole 81,653-edge stimulus | their clocks stop after 3,000 edges, three conversions or more: 56 s |

## 7. CTIA core layout

Figures from `signoff run signoff/ctia_core.toml` (kit DRC, Magic and netgen) and from
`signoff extract` of the drawn core.

| what failed | cause | fix |
|---|---|---|
| pSD.b at the four corners of each ptap ring | ptap1 draws pSD only 0.03 um beyond its Activ, so two bars 0.3 um apart leave a 0.24 um gap | a pSD bar over each side bar, 1.03 um past the corners |
| M1.b notches where source strips meet a tap ring | ptap1 and ntap1 start their Metal1 0.03 um inside the Activ, and the strips stopped at the Activ edge | strips run 0.5 um into the bar |
| V4.c1 under the right Cdec column | its g line ended above the lower unit's top-plate via | the line runs down past it |
| LVS refused the schematic | the estimated wire loads (cparasitic) are ideal elements, which can't be drawn | removed from ctia_core, ctia_amp and ctia_net; the extracted netlist carries the wiring |
| 30 fF of extracted stray across Cf0 (fb-din 15.4, fb-g 9.0 fF), a slope ratio of about 7.4 by hand from those capacitances | the fb and din trunks ran side by side over 80 um, and top- and bottom-plate M4 lines of one bank were neighbours under the array | vss line between the fb side and the din side, bottom-plate lines, vss, then top-plate lines under each column, banks mirrored in the switch row: 6.4 fF |
| fb-g 3.0 fF left, most of the rest of the stray | the reset switch's fb and g rose to their trunks as M2 0.63 um apart | its strips join its dummies' outer strips in M1 and rise from there, 2.6 um apart: fb-g 1.1 fF, stray across Cf0 4.5 fF (2.8 of it the unit's own fringe, which every unit has) |
| Channel gain 0.971 at tt, csel 0 on the extracted core (0.992 on the schematic), 2.5 fF from the fb side to the g side besides the unit's fringe: fb-g 1.08, out-g 0.89, fb-din 0.33 fF | every fb strip rose across the g and din trunks (about 0.04 fF a crossing of M2 under M3); the reset dummies' fb and g taps rose side by side; out's M2 crossed M1's 30 gate fingers | fb has its own M3 trunk under the switches, inside their rings, and every fb strip goes down to it; out runs under the PMOS ring and up beside M1's right dummy: fb-g 0.33, out-g 0.18, fb-din 0.09 fF |
| g-cft0 0.34 fF once fb went down | the fb taps had stood between the bank-0 cft0 taps and the reset dummies' g taps; without them cft0 and g rose 5.4 um apart with nothing between | a vss M2 shield over each reset switch, from the switch to the vss trunk: g-cft0 0.03 fF; 0.80 fF in all besides the unit's 2.78 fF fringe. On the extracted core (`signoff sim` channel and ratio): gain 0.978 at tt, csel 0; slope ratio 7.96 (tt), 7.93 (ff_hot) |

## 8. Real-number model

Figures from the model bench (`signoff sim signoff/dhow_ramp.toml model`, commits ffa7ba9 and
542a78e, extracted CTIA core).

| what failed | cause | fix |
|---|---|---|
| The first CTIA block run found the full-scale step at reset release | the release injects a 1 uA spike into din, above half of the overdrive current | instants searched from 300 ns after release |
| I_LEAK read 13 pA at tt, csel 0 | a 0.7 us dark window caught the release's slow tail (4 to 8 uV per 100 ns, falling) | the dark window is 3 us long and its last 1.5 us are fitted: 2.2 pA |
| The output never flattens in 3 us of ten times full scale | the CTIA output runs into ground along the load's triode region | floor reached when its slope is under a tenth of the overdrive slope |
| A softplus matched at the point where the straight start meets the floor left 3.7 mV (0.3% FS) at 1.0 V | that match sets the bend's width to 0.24 V, far wider than the transistors' bend | the width is set where the transistors first depart 1% FS from the straight start: 0.157 V at tt |

## 9. Sequencer flow

Figures from `bash flow/seq_flow.sh` at commit 9386e8a.

| what failed | cause | fix |
|---|---|---|
| ABC would have read a clock period of 0 ps | the platform finds the period by a text search for `set clk_period N` or a literal `-period N` | the SDC names its variable clk_period |
| The flow's copy of the SDC after synthesis writes the derate as `set_timing_derate -early 0.95` and `-late 1.05` | ORFS rewrites the SDC | these still cover cells and nets; the timing sessions read flow/dhow_seq.sdc itself |

## 10. Second channel

Figures from `signoff sim` runs at tt, csel 0, on the extracted CTIA cores unless the row says
otherwise.

| what failed | cause | fix |
|---|---|---|
| The cosimulated channel bench with channel B present took 428 s a run (was 167 s), and the crosstalk bench of six dual conversions 1,163 s: about 17,000 core-seconds for the CI rows against the 14,400 of 30 minutes on 8 cores | channel B adds a CTIA core, a pair and nine shifters, 1,600 devices in all, whose evaluation takes 86% of the run (7,812 equations); and the clock's 2 ns edges force time points at every edge, 260 a microsecond while nothing else moves | the channel, dark, wake, dual and crosstalk benches replay the sequencer's outputs, recorded by rtl/dhow_seq_record.sv from the same RTL on the same clock, with d_cosim's delay and the output bridge's edge, into the same standard-cell buffers (benches/rig.inc); the pd bench still cosimulates it (rig_cosim.inc). A replayed channel run takes 200 s. On the single channel at commit 70e020f the replay read gain 0.978184 and inl 0.0803% against 0.978178 and 0.0799% cosimulated |
| A digital clock (XSPICE d_osc) into the cosimulation stopped every run with 'timestep too small' at 2.2513 us, the first output edge after the pd release | not found; the same at other phases and maximum steps | not taken; the recording replaces the cosimulated clock |
| An analog core without the 17 plain shifters, its commands from B-sources scaled by avdd, ran a 5 us start in over 150 s against 48 s for the whole macro | not found: the run crawled through the first 200 ns of the supply ramp | not taken; the dual benches run the whole macro |
| Channel B's INL read 2.0% in a dual conversion, A's 0.13% | B's reset is the shared one through a NOR and an inverter, so it releases about 1 ns later; the fit started at A's release and took B's release kick into its window | each channel's ramp is fitted from its own reset release (meas/dual.py) |
| The model bench's transient of the two channels stopped at 48 ns with 'timestep too small' at avdd when the deck was assembled by the bench (.tran 1n), and ran when signoff assembled it | the first step after t = 0 with every node at 0 V; the element order differs between the two decks | dual.sp's first step 2 ns, as crosstalk.sp's |
| In the first clean-clone CI run with the second channel (commit 38b8afb), the channel at tt, csel 1 and at tint 3 and six of the twelve model runs stopped with 'timestep too small' at avdd between 0.35 and 0.65 us of the supply ramp (avdd 1.15 V at tt); the same decks ran at other settings and corners. With 10 fS from every node (rshunt 1e14) the next run (f767f55) stopped at tt, csel 2, ss_cold, csel 1 and one model run instead | Newton fails at one event of the ramp, at the same avdd in every deck, and only by chance of the element order and the first step; channel B's open pair leaves nodes held only by off devices. Not isolated further | abstol 1e-11 with the shunts ran the three failing runs of f767f55 (channel tt csel 2 and ss_cold csel 1, model tt csel 1), reproduced, with no more points, but the run of b175a0d then stopped at ff_hot, csel 0 (0.32 us) and ss_cold, csel 3 (0.65 us). reltol 1e-5, as the dvdd_ok bench has it, ran all five reproduced failures, at 2 to 4 times the points of the first microsecond; benches/rig.inc sets it with abstol 1e-11 and the shunts. chgtol 1e-16 also ran (three times the points); a 2 ns first step ran some and not others; gmin 1e-10 and itl4 40 did not |
| Crosstalk at ff_hot, csel 0 read 0.142% FS (B by A at full scale) and 0.103% (A by B at full scale) against 0.1% (clean-clone run of 38b8afb), and 0.140 / 0.138% with each current step moved to 0.55 us before a reset release (`signoff sim ... crosstalk --corner ff_hot`, two runs of three dual conversions) | not crosstalk: with both channels dark, the second conversion's read difference moved from the first's as much (-1.61 mV at ff_hot, B's; A's -1.66 mV), while with A lit from the start the first conversion's B read moved 0.04 mV. After each conversion's last read the hold amplifier re-zeroed with the pin's 10 pF on its output: from a dark read (3.18 V at ff_hot) its output stage, sinking 30 uA, slewed down at 2.5 V/us and reached vcm 0.57 us after az closed, rang, and was 1.5 mV off on inn when the next reset sample was taken 0.8 us after az closed. So each reset read kept part of the last read's level; the first conversion after a wake has no read before it, and the bench took it as its reference. With 0.2 pF on the pin the second conversion moved 0.1 mV | sh_hold joins the pin to the amplifier through an output switch that is on only while az is off past its dead time (fr_az): each re-zero slews the amplifier's own nodes, and vout keeps the last read meanwhile (parked at vss in power-down). Crosstalk at ff_hot after it: 0.008% (B by A, full scale) / 0.009% (over-range), 0.008 / 0.018% (A by B) (`signoff sim`, the two runs above). sh_pm rose to 76.4 / 81.5 / 87.2 deg (ff_hot / tt / ss_cold; was 68.1 / 74.9 / 82.4) and the idle loop's to 101.7 to 113.1 deg. active_current at tt, csel 3 reads 71.2 uA against 70.2: the channel bench's conversion is the first after a wake, whose reset read charges the pin from the 0 V it kept since power-down (27 pC against about 11 pC in a run of conversions) |
| With the output switch on az's own gates, the channel at tt, csel 0 read gain 1.001 against 0.978 (the reset read 24 mV higher) | the switch closed as az opened, so the pin's charge (0 V after the wake) reached vout while inn was still joined to it, and inn floated with a wrong charge | the switch closes on fr_az, when the out switches may: gain 0.97785, inl 0.056% at tt csel 0 (0.97787, 0.067% before the switch, both at reltol 1e-4 after 1.5 us) |
| With the output switch, the model bench at tt csel 0 read model_agree 0.18% (was 0.020%) | the model still drove vout to vcm during az, and the first read after a wake, which the block run timed, rises from 0 V; the end read falls at the output stage's slew rate, which a first-order settling left 2 mV short at the read | the model keeps vout while az is on, and a read moves first order with TAU_READ and falls no faster than SLEW_READ, both timed on the S/H block run's end read: its slope between 80% and 20% of the step (2.33 V/us at tt), and its recovery from the overshoot, 165 mV past the level at tt, to 1/e (83 to 87 ns over the corners, against sh_loop's 60 ns read-loop time constant); V_IDLE is gone. Timed between 10% and 2.5% of the step, as first written, TAU_READ read 10.5 ns: those crossings fall inside the slew, before the overshoot. A first try timed TAU_READ on the reset read, which rises from 0 V after the wake (131 ns), and left the model's end read 3.9 mV short (model_agree 0.33%) |
| In the clean-clone run of b6880c8 every model run at csel 1 and 2 failed: 'conversion 0 needs releases 0 and 1; the run has 1' | those runs stop after the dual conversion, and dual.sp drops dual in it, so the next release waits the mode change's wake (8 us); the run stopped before it, and a conversion is bounded by the next release | the dual-only run stopped at the next release after the mode change's wake (commit 7640c38); the model bench now runs a single conversion (benches/channel.sp) at csel 1 and 2, and benches/dual.sp only at csel 0 and 3 |
| CI with reltol 1e-5 on every replayed bench took 66 minutes (the run that landed efedc4c) against 39.5 at 1e-4 (38b8afb) | each control edge passes a standard-cell buffer, a level shifter, a break-before-make gate and a slow turn-off, about 120 time points at 1e-4 and 250 at 1e-5 (the channel's first 3 us at tt: 1,267 against 2,614 points), and 1e-5 was needed only for the supply ramp's first microsecond | the replayed decks stop at 1.5 us, once avdd is up, and resume at reltol 1e-4 (ngspice's stop, option and resume): the channel at tt, csel 0 took 157 s against about 300 s, with gain 0.977874 and inl 0.067% (0.9779 and 0.069% at 1e-5 in the clean-clone run of b6880c8). The crosstalk bench is two runs of three dual conversions (A lit, B lit) instead of one of six. The clean-clone run of d4453f3 then took 38.3 minutes (spec 1,814 s on 13,500 core-seconds, faults 429 s): the replayed decks also take trtol 15 and 50 ns steps after the ramp (the channel at tt, csel 0: 149 s against 178 s with three runs side by side, gain 0.977764 against 0.977852, inl 0.0557% against 0.0558%); the model bench runs a single conversion at csel 1 and 2 and the dual one only at csel 0 and 3, where the dual-mode rows read; the interlock row runs at tt, and the csel decode fault swaps the 0.25 and 0.5 pF lines and is caught by gain_tint3, one run, instead of gain_tt, four. The clean-clone run of 9a31a8a took 33.4 minutes (spec 1,597 s on 11,700 core-seconds, faults 348 s), still over the 30: signoff queues the runs in row order, so the crosstalk runs (about 520 s each) start 17 minutes in behind every locked row's run, and each of the four faults' copies gets two cores, so the gain_tt fault's four runs take two rounds. Sixteen simulations on the 8 cores (signoff -j 16, commit 23067e8) read the same figures to the last digit, shortened the faults to 205 s but lengthened the spec runs to 1,818 s, 34.6 minutes in all; not kept. The clean-clone run of 210ccc6 took 30.5 minutes (spec 1,446 s, faults 329 s; the same runs as 9a31a8a, so the spread is the machine's). Open |
