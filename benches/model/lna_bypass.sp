HIMRA model: whole LNA on transistors in bypass
* ----------------------------------------------------------------------
* lna_bypass.sp    bypass gain of himra for the model comparison
* ----------------------------------------------------------------------
.include ../../spice/himra_core.spice
.include ../../spice/himra.spice

* supply, enable and bypass
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k

* 50 ohm port
VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

op
let stack_a = i(l.xdut.ltn)
print stack_a > op.txt

ac lin 11 2.0e9 2.5e9
wrdata band.txt v(rfin) i(vsrc) v(rfout)
.endc
.end
