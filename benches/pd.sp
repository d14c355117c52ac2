dhow-ramp power-down current: en low, dvdd present, absent and late
* ------------------------------------------------------------------------------------------
* pd.sp : analog supply current in power-down, three supply orders
* ------------------------------------------------------------------------------------------
* One run in three stretches, since the cosimulated sequencer does not survive a reset:
* avdd ramps up in 10 us with dvdd absent, dvdd ramps up late (40 to 50 us), then both stay up.
* en stays low throughout. The bias current comes from a PMOS mirror on the counted supply, so a
* bias input that is not cut in series shows here.
.param csel=3
.param vdet_v=1.0
.param t_en=1
.param t_stop=90u
.param avdd_from=0 t_avdd=10u t_dvdd=40u
.param dvdd_from=0 dvdd_to=1
.include rig.inc

.save time i(vavdd)
.tran 20n {t_stop} 0 100n uic

.control
run
meas tran iq_absent avg i(vavdd) from=30u to=40u
meas tran iq_late avg i(vavdd) from=50u to=60u
meas tran iq_present avg i(vavdd) from=80u to=90u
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
