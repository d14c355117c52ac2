* ------------------------------------------------------------
* sh_hold.spice : hold amplifier with its unity-gain, vcm and output switches
* ------------------------------------------------------------
* aout is the amplifier's output and vout the switches' side; they are joined
* one level up, so a loop bench can break the loop between them. pin is the
* macro's output. inn, vcmh and vout idle at vcm: 1.50 / 1.65 / 1.80 V
* (ss_cold / tt / ff_hot); pin keeps the last read while az is on.
.subckt sh_hold avdd vss vcm inn aout vout pin vbsh pd pdb az azb hold holdb free_a free_b ok_a ok_b

* amplifier, inp on the held vcm
Xamp avdd vss vcmh inn aout vbsh pd pdb sh_amp

* unity-gain gate and the pairs' permits
* az may close only while every out switch of both pairs is off past its dead
* time; each pair's out switches may close only while az and the other pair's
* are. azb is left unused because the gate makes its own complement.
Xgaz avdd vss az    free_a free_b avdd g_az gb_az g_az fr_az sh_bbm
Xoka avdd vss fr_az free_b ok_a sh_and2
Xokb avdd vss fr_az free_a ok_b sh_and2

* unity-gain switch
Xazn vout g_az  inn  vss  sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ in the idle loop: low resistance
Xazp vout gb_az inn  avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u

* output switch, on while az is off past its dead time: the pin follows vout
* through the reads and keeps the last read while az is on, so each re-zero
* slews vout and inn alone, without the pin's 10 pF, and has settled before the
* next reset sample whatever the last read's level (design notes, section 10).
* It closes on fr_az, as the out switches may, once inn floats with its charge,
* so the pin's charge cannot reach inn while az opens; it opens three gate
* delays after az starts to close. fr_az's drive in Xgaz also carries its n
* half and the inverter. In power-down the pin is parked at vss.
Xpip g_pb fr_az avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ fr_az's complement for the p half
Xpin g_pb fr_az vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u
Xpsn vout fr_az pin  vss  sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 1 to 2 kOhm with the p half: 20 ns into 10 pF
Xpsp vout g_pb  pin  avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
Xpsd pin  pd    vss  vss  sg13_hv_nmos w=1u l=0.5u  as=0.38p ad=0.38p ps=2.76u pd=2.76u $ park, off outside power-down

* vcm hold, open while hold is low
* hold is channel A's in_e command, so vcmh floats from the end sample through
* every read of both pairs; the input pair's kicks on it undo themselves, and
* the switch's own injection is common to all reads. It turns off as slowly as
* the input switches, from hold alone, so holdb is left unused.
Xdh  avdd vss hold  g_h    gb_h  sh_top_drive
Xvcn vcmh g_h   vcm  vss  sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xvcp vcmh gb_h  vcm  avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* wiring
* The inn and vout trunks run from the amplifier to both pairs, placed one on
* each side: 200 um of Metal3 each at the kit's 0.18 fF/um routing estimate.
Xw1  inn  vss cparasitic c=10f                                                           $ amplifier input and az
Xw2  vout vss cparasitic c=20f                                                           $ az and the output switch
Xw3  inn  vss cparasitic c=37f                                                           $ inn trunk to both pairs
Xw4  vout vss cparasitic c=37f                                                           $ vout trunk to both pairs
Xw5  vcmh vss cparasitic c=10f
Xw6  pin  vss cparasitic c=10f                                                           $ output switch to the block's edge
.ends sh_hold
