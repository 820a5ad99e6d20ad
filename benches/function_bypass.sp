HIMRA function bench in bypass
* ----------------------------------------------------------------------
* function_bypass.sp    whole LNA in bypass from enable to tone
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply, bypass held high, enable at 0.2 us
VDD   vdd   0    {vdd}
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd})
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k

* -10 dBm tone from 2.3 us
* An EMF of 0.2 V peak into 50 ohm is -10 dBm available.
VSRC  src   0    dc 0 ac 2 sin(0 0.2 2.2g 2.3u)
RSRC  src   rfin 50

* time step at the enable
* With the stack off, XS floats between MN's and MP's leakage, and the
* enable stopped some runs with a time step too small at the default trtol
* of 7, so the truncation error is held tighter.
.option trtol=2

* step control
* An unconnected 20 GHz RC keeps the step short from just before the tone on.
VTICK tick  0    sin(0 1 20g 2.299u)
RTICK tick  tickc 1k
XCTICK tickc 0   cap_cmim w=3u l=3u m=1

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain of the same circuit in bypass
op
let supply_a = -i(vdd)
let stack_a = i(l.xdut.ltn)
print supply_a stack_a > op_live.txt
ac lin 1 2.2e9 2.2e9
let ac_gain = mag(v(rfout))
print ac_gain > ac.txt

save v(src) v(rfout) vdd#branch l.xdut.ltn#branch
tran 1n 2.3192u 0 5n
let supply_a = -i(vdd)
let stack_a = i(l.xdut.ltn)
wrdata tran.txt v(src) v(rfout) supply_a stack_a
.endc
.end
