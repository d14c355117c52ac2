dhow-ramp slope ratio: 0.25 pF against 2 pF in one run
* ------------------------------------------------------------------------------------------
* ratio.sp : slope per unit current, csel 0 over csel 3
* ------------------------------------------------------------------------------------------
.param csel=0
.param vdet_v=1.0
.param t_en=2u
.param t_stop=27.8u
.param avdd_from=0 t_avdd=1u dvdd_from=1 dvdd_to=1 t_dvdd=1u
.include rig.inc

.save time v(xdut.out) v(din) i(vmeas) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(csel_n)

.tran 2n {t_stop} 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ratio_small.txt v(xdut.out) i(vmeas) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(csel_n)
alterparam csel=3
reset
run
wrdata ratio_large.txt v(xdut.out) i(vmeas) v(xdut.rst_h) v(xdut.top_r_h) v(xdut.top_e_h) v(csel_n)
.endc
.end
