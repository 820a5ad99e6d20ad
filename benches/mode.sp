HIMRA mode bench
* ----------------------------------------------------------------------
* mode.sp    bypass entry and exit, power and standby in bypass
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* charge tolerance
* As in the startup bench, for the RF fingers in deep subthreshold at ss_cold.
.option chgtol=1e-12

* supply, enable at 0.2 us with BYP high
* BYP falls at 3.2 us and rises again at 6.2 us. The dc values set the
* operating points, the transient starts from the waveforms.
.param byp_dc=0
VDD   vdd   0    {vdd}
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd})
REN   enin  en   1k
VBYP  bypin 0    dc {byp_dc * vdd} pwl(0 {vdd} 3.2u {vdd} 3.201u 0 6.2u 0 6.201u {vdd})
RBYP  bypin byp  1k

* quiet 50 ohm port
RSRC  0     rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)={byp_dc > 0.5 ? 0 : 0.9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating points in the amplifier mode and in bypass
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let rfout_v = v(rfout)
print stack_a supply_a rfout_v > op_amplifier.txt
alterparam byp_dc=1
reset
op
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
let rfout_v = v(rfout)
print stack_a supply_a rfout_v > op_bypass.txt

save v(en) v(byp) v(rfout) vdd#branch l.xdut.ltn#branch
tran 2n 8.2u 0 5n
let stack_a = i(l.xdut.ltn)
let supply_a = -i(vdd)
wrdata tran.txt v(en) v(byp) stack_a supply_a v(rfout)
.endc
.end
