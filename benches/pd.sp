dhow-ramp power-down current: en low, dvdd present, absent and late
* ------------------------------------------------------------------------------------------
* pd.sp : analog supply current in power-down, three supply orders
* ------------------------------------------------------------------------------------------
* avdd ramps up in 10 us in every run; en stays low. The bias current comes from a PMOS mirror
* on the counted supply, so a bias input that is not cut in series shows here.
.param csel=3
.param vdet_v=1.0
.param t_en=1
.param t_stop=60u
.param avdd_from=0 t_avdd=10u t_dvdd=20u
.param dvdd_from=1 dvdd_to=1
.include rig.inc

.save time i(vavdd)

.tran 20n {t_stop} 0 100n

.control
run
meas tran iq_present avg i(vavdd) from=50u to=60u
alterparam dvdd_from=0
alterparam dvdd_to=0
reset
run
meas tran iq_absent avg i(vavdd) from=50u to=60u
alterparam dvdd_to=1
reset
run
meas tran iq_late avg i(vavdd) from=50u to=60u
let present = -1e9*iq_present
let absent = -1e9*iq_absent
let late = -1e9*iq_late
let worst = present
if absent > worst
  let worst = absent
end
if late > worst
  let worst = late
end
echo "i_present_na = $&present"
echo "i_absent_na = $&absent"
echo "i_late_na = $&late"
echo "i_avdd_na = $&worst"
.endc
.end
