dhow-ramp wake-up: en rising, three conversions at full scale
* ------------------------------------------------------------------------------------------
* wake.sp : power-down release to integration, first conversion settled
* ------------------------------------------------------------------------------------------
* csel 0 is the most sensitive setting: bias drift d moves out by d/beta, beta about 0.085.
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param t_stop={t_en + 0.6u + t_wake + 3*t_conv}   $ three conversions after the wake

.save time v(xdut.xcore.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h)
+ v(xdut.top_e_h) v(held0) v(held1) v(csel_n) v(xdut.pd_h)

.tran 2n {t_stop} 0 50n uic

.control
* rig.inc's reltol 1e-5 holds while the supplies come up; from 1.5 us the configuration's 1e-4
* and a truncation-error tolerance of 15 (7 by default), as benches/rig.inc says
stop when time > 1.5u
run
delete all
option reltol=1e-4 trtol=15
resume
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xdut.xcore.out) v(vout) v(din) v(vdet) i(vmeas) i(vavdd) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(held0) v(held1) v(csel_n) v(xdut.pd_h)
.endc
.end
