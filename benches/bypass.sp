HIMRA bypass bench
* ----------------------------------------------------------------------
* bypass.sp    input match, gain and operating point in bypass
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply, enable and bypass
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k

* 50 ohm port, EMF of 2 so that the available voltage is 1
VSRC  src   0    dc 0 ac 2
RSRC  src   rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* operating point guess
* The stack is off in bypass, so the guards read the supply current, which
* is the reference's and the buffer's. The second operating point starts
* from the zero-current state.
.param zero_start=0
.nodeset v(xdut.xcore.pbias)={zero_start > 0.5 ? vdd : vdd - 0.5}
.nodeset v(xdut.xcore.nbias)={zero_start > 0.5 ? 0 : 0.35}
.nodeset v(xdut.xcore.gn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating point
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let rfout_v = v(rfout)
print stack_a supply_a rfout_v > op_live.txt

* operating point from the zero state
alterparam zero_start=1
reset
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let rfout_v = v(rfout)
print stack_a supply_a rfout_v > op_zero.txt

* small signal
ac dec 200 1e8 1e10
wrdata ac.txt v(rfin) i(vsrc) v(rfout)

* exactly 2.2 GHz
ac lin 1 2.2e9 2.2e9
wrdata ac_2g2.txt v(rfin) i(vsrc) v(rfout)
.endc
.end
