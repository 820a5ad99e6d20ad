HIMRA model: whole LNA on the model in bypass
* ----------------------------------------------------------------------
* model_bypass.sp    bypass gain of the fitted model
* ----------------------------------------------------------------------
.include ../../model/himra_model.spice

* 50 ohm port
VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0

* model and mixer-gate load
VBYP  byp   0    {vdd}
XDUT  rfin  rfout en byp vdd 0 himra_model
XCL   rfout 0    cap_cmim w=10u l=10u m=1
VDD   vdd   0    {vdd}
VEN   en    0    {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

ac lin 11 2.0e9 2.5e9
wrdata band.txt v(rfin) i(vsrc) v(rfout)
.endc
.end
