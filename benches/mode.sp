HIMRA mode bench
* ----------------------------------------------------------------------
* mode.sp    bypass entry and exit, power and standby in bypass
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

* supply, standby with BYP high, enable at 0.2 us with BYP low
* BYP falls at 0.15 us, rises at 3.2 us and falls again at 6.2 us, so the
* entry follows an amplifier-mode start, where BLK has floated up with
* OUTC. The dc values set the operating points, the transient starts from
* the waveforms.
.param byp_dc=0
VDD   vdd   0    {vdd}
VEN   enin  0    dc {vdd} pwl(0 0 200n 0 201n {vdd})
REN   enin  en   1k
VBYP  bypin 0    dc {byp_dc * vdd} pwl(0 {vdd} 150n {vdd} 151n 0 3.2u 0 3.201u {vdd} 6.2u {vdd} 6.201u 0)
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
