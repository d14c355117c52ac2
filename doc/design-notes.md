# dhow-ramp design notes

Each entry is a design failure met while building the channel: what failed, the cause and the fix.
Figures are from schematic simulations at the corner named.

## 1. Bias generator

| what failed | cause | fix |
|---|---|---|
| vbsh 6% low | the NMOS copy (2u/20u) had the reference's W/L but another L | copies identical to the reference device |
| vcm took 7.6 us to start at ss_cold | the PMOS divider carried only 0.23 uA at -40 C | 2u/20u devices, 1.9 us |
| A cascode generator could rest with vcn at zero | every path to vcn ran through a cascode | one NMOS copy is left uncascoded, so no start-up circuit is needed |

## 2. CTIA

| what failed | cause | fix |
|---|---|---|
| Integrating-loop time constant 22.5 ns at csel 0, ff_hot (budget 20 ns) | M1 300u/0.8u reaches only gm/Id of about 15 at 85 C | M1 L = 0.5u, 19.4 ns |
| A0 of 1980 at the top of the ramp, ff_hot | drain-to-bulk conductance of the NMOS cascode at 2.5 V drain-source | cascode L = 2u and a 120u/1u PMOS cascode, A0 2900 |
| 5 fC release charge with an 8u reset switch and a half-size dummy | g, with Cdec on it, takes more than half the channel charge | 4u switch with a 0.55 dummy, 0.6 fC or less |
| 14 mV kick on out at release (0.9% at the first ramp point) | the reset switch's fb-side charge lands on out | a 0.33 dummy on the fb side, 0.14% |
| Loop bench phase of 150 deg at 1 Hz | a 1 TH hold inductor still couples into g as much as Cf does at 1 Hz | 1e15 H bench inductor |
| Phase-margin post rejected every integrating loop | the detector's 1 GOhm shunt puts a zero at DC, so the phase is +89 deg at 1 Hz | the margin is judged from the frequency where the loop gain peaks |

## 3. Sample-and-hold

| what failed | cause | fix |
|---|---|---|
| Read loop operating point 206 mV off | the held Cs_e floats on both plates, and the held vcm node too | bench-only 1e14 H inductors hold them at vcm and vin |
| Read loop at ff_hot: 57 deg phase at 1 Hz | leakage at inn (1.4 pA) outweighs a 1 TOhm path below 3 Hz | 1 GOhm from vout in the bench (1.4 mV offset, open at crossover) |
| End sample read straight after the reset sample: 0.67% error, top plate at 2.94 V | inn keeps top_r's turn-off charge and vout starts from the reset level | az re-zero for 10 clocks between the two reads; the conversion grows to 166 clocks |
| Reads took 0.64 to 0.78 us with vcm from bias_gen | the input pair kicks the weak vcm, and part of each kick leaks away | a vcm hold switch, opened with in_e, isolates the held reference with 2 pF |
| 1.23% error in a read transient | the bench left top_r's drive on through the end read | bench fixed |

## 4. Level shifter and supply detector

| what failed | cause | fix |
|---|---|---|
| dvdd_ok stuck mid-rail drawing 13.7 uA | the first inverter's NMOS source was on the sense diode node, and its crowbar current starved the dvdd-gated device | inverter source to vss |
| dvdd_ok mid-rail at 6 uA after the operating point, 44 uA crowbar for ms | an off-PMOS leakage pull-up gave 0.2 pA at ss_cold, below gmin, and leakage spans four decades over the corners | its own nA reference from a four-diode PMOS stack, a mirror pull-up and a keeper |

## 5. Channel

| what failed | cause | fix |
|---|---|---|
| Channel operating point failed (NaN) | with pd on, or with every control low as the sequencer's bridges give at t = 0, many nodes are held only by off devices | the channel benches power the analog supply up from 0 V, as a real start does, and enable after 2 us |

## 6. Logic

| what failed | cause | fix |
|---|---|---|
| Icarus 13 refused a named assignment pattern for a packed-struct constant | a tool limit | a concatenation constant |
