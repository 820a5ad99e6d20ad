HIMRA power bench
* ----------------------------------------------------------------------
* power.sp    supply power after enable
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply
VDD   vdd   0    {vdd}

* enable rises at 0.2 us
* The dc value sets EN high for the live operating point; the transient
* starts from the waveform, with EN low.
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd})
REN   enin  en   1k

* quiet 50 ohm port
RSRC  0     rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating point with EN high
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
print stack_a supply_a > op_live.txt

* from EN low, power over 1 us after start-up
tran 1n 3.2u 0 5n
let supply_a = -i(vdd)
let supply_w = v(vdd) * supply_a
let stack_a = i(l.xdut.ltn)
wrdata tran.txt supply_a supply_w stack_a
.endc
.end
