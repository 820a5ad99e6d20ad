HIMRA startup bench in bypass
* ----------------------------------------------------------------------
* startup_bypass.sp    start-up with BYP high, after enable and ramp
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* step control
* The charge tolerance is the startup bench's, for the RF fingers in deep
* subthreshold at ss_cold. With the stack off, XS floats between MN's and
* MP's leakage, and a mode change stopped some runs with a time step too
* small at the default trtol of 7 (a different edge for each small change
* of options), so the truncation error is held tighter. At trtol 1 the run
* took over 15 minutes at ss_cold.
.option chgtol=1e-12 trtol=2

* three enables with BYP held high
* EN rises at 0.2 us, again after 1 us off and again after 100 ns off, as in
* the startup bench.
VDD   vdd   0    {vdd}
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd} 3.2u {vdd} 3.201u 0 4.2u 0 4.201u {vdd}
+                7.2u {vdd} 7.201u 0 7.3u 0 7.301u {vdd})
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k
RSRC  0     rfin 50
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* supply ramp with EN and BYP tied high
* A second copy sees VDD rise from 0 to 1.14 V in 10 us with both pins held
* high through 1 kohm each.
VRAMP vramp 0    pwl(0 0 10u 1.14)
RRAMP vramp enr  1k
RBYPR vramp bypr 1k
RSRR  0     rfinr 50
XRAMP rfinr rfoutr enr bypr vramp 0 himra
XCLR  rfoutr 0   cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating point in bypass
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let rfout_v = v(rfout)
print stack_a supply_a rfout_v > op_live.txt

save v(en) v(vdd) v(vramp) v(rfout) v(rfoutr) vdd#branch vramp#branch l.xdut.ltn#branch l.xramp.ltn#branch
tran 2n 13.3u 0 5n
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let ramp_stack_a = i(l.xramp.ltn)
let ramp_supply_a = -i(vramp)
wrdata tran.txt v(en) v(vdd) supply_a stack_a v(rfout) v(vramp) ramp_supply_a ramp_stack_a v(rfoutr)
.endc
.end
