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

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* quiet 50 ohm port
RSRC  0     rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* each block on its own supply, for the split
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
print stack_a supply_a > op_live.txt

* supply current of each block in the same operating point
let split_stack_a = -i(vsstack)
let split_ref_a = -i(vsref)
let split_bias_a = -i(vsbias)
let split_buffer_a = -i(vsbuffer)
let split_pd_a = -i(vspd)
let split_bypass_a = -i(vsbypass)
print split_stack_a split_ref_a split_bias_a split_buffer_a split_pd_a split_bypass_a > op_split.txt

* from EN low, power over 1 us after start-up
tran 1n 3.2u 0 5n
let supply_a = -i(vdd)
let supply_w = v(vdd) * supply_a
let stack_a = i(l.xdut.ltn)
wrdata tran.txt supply_a supply_w stack_a
.endc
.end
