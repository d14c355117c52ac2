dhow-ramp power-down current: en low, dvdd present, absent and late
* ------------------------------------------------------------------------------------------
* pd.sp : analog supply current in power-down, three supply orders
* ------------------------------------------------------------------------------------------
* One run in three stretches, since the cosimulated sequencer does not survive a reset, with en
* low throughout:
*    0 .. 10 us   avdd ramps up, dvdd absent
*   28 .. 30 us   absent: dvdd still 0
*   30 .. 40 us   dvdd ramps up late
*   40 .. 50 us   late: the 10 us after dvdd has come up
*   50 .. 52 us   present: both supplies up
* The current still creeps for tens of us after each ramp; the windows are placed where it reads
* within a few percent of a run with every stretch longer. At ff_hot (signoff sim pd, extracted
* core) this run reads absent 13.0, late 15.2, present 14.7 nA; a 90 us run with dvdd ramped at
* 40 us and 10 us windows from 30, 50 and 80 us read 12.7, 15.7 and 14.5 nA.
* The bias current comes from a PMOS mirror on the counted supply, so a bias input that is not
* cut in series shows here.
.param csel=3
.param vdet_v=1.0
.param t_en=1
.param t_stop=52u
.param avdd_from=0 t_avdd=10u t_dvdd=30u
.param dvdd_from=0 dvdd_to=1
.include rig_cosim.inc

.save time i(vavdd)
.tran 20n {t_stop} 0 100n uic

.control
run
meas tran iq_absent avg i(vavdd) from=28u to=30u
meas tran iq_late avg i(vavdd) from=40u to=50u
meas tran iq_present avg i(vavdd) from=50u to=52u
let absent = -1e9*iq_absent
let late = -1e9*iq_late
let present = -1e9*iq_present
let worst = present
if absent > worst
  let worst = absent
end
if late > worst
  let worst = late
end
echo "i_absent_na = $&absent"
echo "i_late_na = $&late"
echo "i_present_na = $&present"
echo "i_avdd_na = $&worst"
.endc
.end
