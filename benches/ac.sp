HIMRA ac bench
* ----------------------------------------------------------------------
* ac.sp    input match, gain and operating point
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* leaf cells
* A configuration of one drawn block replaces that block's netlist below
* with its extracted one, and the others stay schematics.
.include ../build/netlist/himra_stack.spice
.include ../build/netlist/himra_ref.spice
.include ../build/netlist/himra_bias.spice
.include ../build/netlist/himra_buffer.spice
.include ../build/netlist/himra_pd.spice
.include ../build/netlist/himra_bypass.spice

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* 50 ohm port, EMF of 2 so that the available voltage is 1
VSRC  src   0    dc 0 ac 2
RSRC  src   rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* load of a bypass cell at RFIN and OUTC, off unless a record sets bypass_load
.param bypass_load=0
XBRFIN rfin  0   cparasitic C={bypass_load*50f}
XBOUTC xdut.xcore.outc 0 cparasitic C={bypass_load*20f}

* capacitance added on each drain in fF, none unless a record sets drain_load
* The datasheet's drain load is 40 fF more and 20 fF less than the estimates,
* so a negative value takes capacitance off.
.param drain_load=0
XDDN  xdut.dn vdd cparasitic C={drain_load*1f}
XDDP  xdut.dp 0   cparasitic C={drain_load*1f}

* operating point guess
* The first operating point starts near the live state, the second from the
* zero-current state, so a start-up that fails in DC shows as two answers.
.param zero_start=0
.nodeset v(xdut.xcore.pbias)={zero_start > 0.5 ? vdd : vdd - 0.5}
.nodeset v(xdut.xcore.nbias)={zero_start > 0.5 ? 0 : 0.35}
.nodeset v(xdut.xcore.gn)={zero_start > 0.5 ? 0 : 0.9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live operating point
op
let stack_a = i(l.xdut.ltn)
print stack_a > op_live.txt

* operating point from the zero state
alterparam zero_start=1
reset
op
let stack_a = i(l.xdut.ltn)
print stack_a > op_zero.txt

* small signal
ac dec 200 1e8 1e10
wrdata ac.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.xstack.xs)

* exactly 2.2 GHz
ac lin 1 2.2e9 2.2e9
wrdata ac_2g2.txt v(rfin) i(vsrc) v(rfout) v(xdut.xcore.gn) v(xdut.xcore.xstack.xs)
.endc
.end
