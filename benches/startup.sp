HIMRA startup bench
* ----------------------------------------------------------------------
* startup.sp    start-up after enable and after a supply ramp
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* charge tolerance
* The RF cards solve each finger's channel charge in five sections. At
* ss_cold, with the default tolerance of 10 fC on those charges, the run
* went past half an hour between 2 and 3.4 us, while the ramped copy sits
* in deep subthreshold. At 1 pC it takes about two minutes, and at tt the
* three settle times move by 2 to 11 ns against the default.
.option chgtol=1e-12

* three enables
* EN rises at 0.2 us, again after 1 us off and again after 100 ns off.
VDD   vdd   0    {vdd}
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd} 3.2u {vdd} 3.201u 0 4.2u 0 4.201u {vdd}
+                7.2u {vdd} 7.201u 0 7.3u 0 7.301u {vdd})
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k
RSRC  0     rfin 50
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* supply ramp with EN tied high
* A second copy sees VDD rise from 0 to 1.14 V in 10 us with EN held high
* through 1 kohm, so its start-up has no EN edge to act on.
VRAMP vramp 0    pwl(0 0 10u 1.14)
RRAMP vramp enr  1k
RSRR  0     rfinr 50
XRAMP rfinr rfoutr enr 0 vramp 0 himra
XCLR  rfoutr 0   cap_cmim w=10u l=10u m=1

* each block on its own supply, for the replica's current
.include split_core.inc

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating point with EN high
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let x_v = v(xdut.xcore.xbias.x)
let set_v = v(xdut.xcore.xbias.set)
print stack_a supply_a x_v set_v > op_live.txt

* replica against stack, both in the copy
let copy_stack_a = i(lstn)
let replica_a = i(vsrret)
print copy_stack_a replica_a > op_replica.txt

tran 2n 13.3u 0 5n
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let ramp_a = i(l.xramp.ltn)
let ramp_supply_a = -i(vramp)
wrdata tran.txt v(en) stack_a v(xdut.xcore.gn) v(vdd) ramp_a v(vramp) supply_a ramp_supply_a
.endc
.end
