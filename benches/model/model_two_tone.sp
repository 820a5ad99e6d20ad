HIMRA model: two-tone test on the model
* ----------------------------------------------------------------------
* model_two_tone.sp    stepped tones at 2.19 and 2.21 GHz
* ----------------------------------------------------------------------
.include ../../model/himra_model.spice

* two stepped tones of equal level
* Both tones and their third-order products repeat every 100 ns, and each
* level lasts two such periods, so the second one is settled.
.param low=2.19e9 high=2.21e9 slot=200n first_dbm=-45 step_db=3 levels=11
BSRC  src   0    V = sqrt(0.4*pow(10, (first_dbm + step_db*min(floor(time/slot), levels-1))/10)) * (sin(6.283185307179586*low*time) + sin(6.283185307179586*high*time))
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
tran 4p 2200n 0 4p
wrdata tran.txt v(src) v(rfout)
.endc
.end
