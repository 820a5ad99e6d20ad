HIMRA model: single-tone power sweep on the model
* ----------------------------------------------------------------------
* model_p1db.sp    stepped tone at 2.2 GHz through the fitted model
* ----------------------------------------------------------------------
.include ../../model/himra_model.spice

* stepped tone, timed as in the transistor p1db bench
.param freq=2.2e9 level_periods=64 first_dbm=-50 step_db=2 levels=28
.param slot={level_periods/freq}
BSRC  src   0    V = sqrt(0.4*pow(10, (first_dbm + step_db*min(floor(time/slot), levels-1))/10)) * sin(6.283185307179586*freq*time)
RSRC  src   rfin 50

* model and mixer-gate load
VBYP  byp   0    0
XDUT  rfin  rfout en byp vdd 0 himra_model
XCL   rfout 0    cap_cmim w=10u l=10u m=1
VDD   vdd   0    {vdd}
VEN   en    0    {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct
tran 5p 814.546n 0 5p
wrdata tran.txt v(src) v(rfout)
.endc
.end
