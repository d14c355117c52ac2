dhow-ramp core supply detector: trip points and supply current
* ------------------------------------------------------------------------------------------
* dvdd_ok.sp : dvdd_ok trip points rising and falling, own current
* ------------------------------------------------------------------------------------------
* avdd comes up with dvdd absent; dvdd then rises and falls at 1 V/ms, slow against the
* detector's nA currents, so each trip reads as a static one. safe drives the macro's load:
* nine shifters and three safe-on gates, fed from their own supply so that the detector's
* current is counted alone through Vok.
.include spice/dhow_ramp.spice

* supplies
Vavdd avdd_s 0 pwl(0 0 10u {vdd})
Ravdd avdd_s avdd 1
Vok avdd avdd_ok 0
Vdvdd dvdd_s 0 pwl(0 0 200u 0 {200u+dvdd*1m} {dvdd} 1.6m {dvdd} {1.6m+dvdd*1m} 0 3m 0)
Rdvdd dvdd_s dvdd 1

Xdut avdd_ok 0 dvdd safe dvdd_ok

* load: the macro's twelve safe inputs; one shifter's input is high, as az's is while en is
* low, and its y rises once dvdd can drive the shifter's pull-down
Ra a_hi dvdd 1k
Xl1  dvdd avdd 0 a_hi safe ly1  lyb1  lvlshift
Xl2  dvdd avdd 0 0 safe ly2  lyb2  lvlshift
Xl3  dvdd avdd 0 0 safe ly3  lyb3  lvlshift
Xl4  dvdd avdd 0 0 safe ly4  lyb4  lvlshift
Xl5  dvdd avdd 0 0 safe ly5  lyb5  lvlshift
Xl6  dvdd avdd 0 0 safe ly6  lyb6  lvlshift
Xl7  dvdd avdd 0 0 safe ly7  lyb7  lvlshift
Xl8  dvdd avdd 0 0 safe ly8  lyb8  lvlshift
Xl9  dvdd avdd 0 0 safe ly9  lyb9  lvlshift
Xs1  dvdd avdd 0 0 safe son1 soff1 dhow_safe_on
Xs2  dvdd avdd 0 0 safe son2 soff2 dhow_safe_on
Xs3  dvdd avdd 0 0 safe son3 soff3 dhow_safe_on
Xw_safe safe 0 cparasitic c=50f

* The trips and the shifters' release are slow regenerations at nA: at reltol 1e-4 ngspice
* stops at one of them (timestep too small) in about a third of the runs, at 1e-5 in none.
.option reltol=1e-5

.save time v(avdd) v(dvdd) v(safe) v(ly1) i(vok)
.tran 100n 3m 0 100n

.control
run

let vhalf = v(avdd)[length(v(avdd))-1]/2
let vtop = v(avdd)[length(v(avdd))-1]

* trips: safe through half avdd, read as the dvdd at that instant
meas tran t_up when v(safe)=vhalf fall=1 from=100u
meas tran t_down when v(safe)=vhalf rise=1 from=1.6m
meas tran trip_up find v(dvdd) at=t_up
meas tran trip_down find v(dvdd) at=t_down
echo "trip_up_v = $&trip_up"
echo "trip_down_v = $&trip_down"
let hysteresis = 1000*(trip_up - trip_down)
echo "hysteresis_mv = $&hysteresis"

* the shifter with its input high follows once safe falls: dvdd at its y rise over the trip
meas tran t_follow when v(ly1)=vhalf rise=1 from=100u
meas tran follow_v find v(dvdd) at=t_follow
let follow_gap = 1000*(follow_v - trip_up)
echo "follow_v = $&follow_v"
echo "follow_gap_mv = $&follow_gap"

* safe levels with dvdd absent and present, % of avdd
meas tran safe_absent avg v(safe) from=100u to=200u
meas tran safe_present avg v(safe) from=1.4m to=1.6m
let absent_pct = 100*safe_absent/vtop
let present_pct = 100*safe_present/vtop
echo "safe_absent_pct = $&absent_pct"
echo "safe_present_pct = $&present_pct"

* own supply current, safe and ok states
meas tran i_safe avg i(vok) from=100u to=200u
meas tran i_ok avg i(vok) from=1.4m to=1.6m
let safe_na = 1e9*i_safe
let ok_na = 1e9*i_ok
let i_max = max(safe_na, ok_na)
echo "i_safe_na = $&safe_na"
echo "i_ok_na = $&ok_na"
echo "i_max_na = $&i_max"
.endc
.end
