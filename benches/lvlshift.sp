dhow-ramp level shifter: delay, edges, safe state and static current
* ------------------------------------------------------------------------------------------
* lvlshift.sp : one level shifter as loaded in the macro
* ------------------------------------------------------------------------------------------
* One run in stretches: safe high at the start gives the latch a defined state, then a rises
* and falls, safe is raised with a high, and last dvdd drops to 0 with safe still high.
.include spice/dhow_ramp.spice

* supplies; the shifter's own analog supply is counted through Vsh
Vavdd avdd_s 0 {vdd}
Ravdd avdd_s avdd 1
Vsh avdd avdd_sh 0
Vdvdd dvdd_s 0 pwl(0 {dvdd} 11u {dvdd} 12u 0)
Rdvdd dvdd_s dvdd 1

* input through the sequencer's standard-cell buffer
Va a_s 0 pwl(0 0 3u 0 3.0005u {dvdd} 5u {dvdd} 5.0005u 0 7u 0 7.0005u {dvdd})
Xbuf a a_s dvdd 0 sg13g2_buf_2

* safe from the detector's output inverter
Vsafe safe_s 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 8u 0 8.0005u {vdd})
Rsafe safe_s safe 1k

Xdut dvdd avdd_sh 0 a safe y yb lvlshift

* load: two decoder gates on each output, as the csel shifters carry (the heaviest in the macro)
Xy1  avdd 0 0 y  ny1 dhow_nor2
Xy2  avdd 0 0 y  ny2 dhow_nor2
Xyb1 avdd 0 0 yb nb1 dhow_nor2
Xyb2 avdd 0 0 yb nb2 dhow_nor2
Xw_y  y  0 cparasitic c=30f
Xw_yb yb 0 cparasitic c=30f

.save time v(avdd) v(dvdd) v(a) v(y) v(yb) i(vsh)
.tran 10p 15u 0 0.5n

.control
run

* thresholds from the supplies as simulated
let vhalf = v(avdd)[0]/2
let v10 = v(avdd)[0]/10
let v90 = 0.9*v(avdd)[0]
let dhalf = v(dvdd)[0]/2

* delays, a at half dvdd to y at half avdd
meas tran ta_rise when v(a)=dhalf rise=1
meas tran ty_rise when v(y)=vhalf rise=1
meas tran ta_fall when v(a)=dhalf fall=1
meas tran ty_fall when v(y)=vhalf fall=1
let tpd_rise = (ty_rise - ta_rise)*1e9
let tpd_fall = (ty_fall - ta_fall)*1e9
let tpd_max = max(tpd_rise, tpd_fall)
echo "tpd_rise_ns = $&tpd_rise"
echo "tpd_fall_ns = $&tpd_fall"
echo "tpd_max_ns = $&tpd_max"

* 10-90 % edges of both outputs, first a rise and fall
meas tran y_r10 when v(y)=v10 rise=1
meas tran y_r90 when v(y)=v90 rise=1
meas tran y_f90 when v(y)=v90 fall=1
meas tran y_f10 when v(y)=v10 fall=1
meas tran yb_f90 when v(yb)=v90 fall=1
meas tran yb_f10 when v(yb)=v10 fall=1
meas tran yb_r10 when v(yb)=v10 rise=1
meas tran yb_r90 when v(yb)=v90 rise=1
let y_rise = (y_r90 - y_r10)*1e9
let y_fall = (y_f10 - y_f90)*1e9
let yb_fall = (yb_f10 - yb_f90)*1e9
let yb_rise = (yb_r90 - yb_r10)*1e9
let edge_max = max(max(y_rise, y_fall), max(yb_rise, yb_fall))
echo "y_rise_ns = $&y_rise"
echo "y_fall_ns = $&y_fall"
echo "yb_rise_ns = $&yb_rise"
echo "yb_fall_ns = $&yb_fall"
echo "edge_max_ns = $&edge_max"

* safe with a high forces y low
meas tran y_safe find v(y) at=10u
meas tran y_run find v(y) at=7.9u
echo "y_run_v = $&y_run"
echo "y_safe_v = $&y_safe"

* static current in four states: a low, a high, safe with a high, safe without dvdd
meas tran i_low avg i(vsh) from=2.5u to=2.9u
meas tran i_high avg i(vsh) from=4.5u to=4.9u
meas tran i_safe avg i(vsh) from=10u to=10.9u
meas tran i_absent avg i(vsh) from=14u to=15u
let low = 1e9*i_low
let high = 1e9*i_high
let safe_on = 1e9*i_safe
let absent = 1e9*i_absent
let worst = max(max(low, high), max(safe_on, absent))
echo "i_low_na = $&low"
echo "i_high_na = $&high"
echo "i_safe_na = $&safe_on"
echo "i_absent_na = $&absent"
echo "i_static_na = $&worst"
.endc
.end
