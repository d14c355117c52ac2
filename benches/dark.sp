dhow-ramp dark pedestal: one conversion without photocurrent
* ------------------------------------------------------------------------------------------
* dark.sp : whole channel, wake then one dark conversion
* ------------------------------------------------------------------------------------------
* The channel bench with iph set to zero after rig.inc: ngspice keeps the last .param of a
* name, so the photodiode's source carries no current. The read difference is the pedestal.
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc
.param t_stop={t_en + 0.6u + t_wake + t_conv}   $ the wake, then one conversion
.param iph=0

.save time v(vout) i(vmeas) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(held0) v(held1)

.tran 1n {t_stop} 0 50n uic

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
wrdata dark.txt v(vout) i(vmeas) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(held0) v(held1)
.endc
.end
