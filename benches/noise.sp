HIMRA noise bench
* ----------------------------------------------------------------------
* noise.sp    noise figure at 2.2 GHz and from 1 to 4 GHz
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* noiseless 50 ohm port
* An instance temp= on a resistor is offset by TNOM in ngspice, so the source
* is made noiseless and its 290 K noise is added from the gain of this run.
VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0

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

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stack_a = i(l.xdut.ltn)
print stack_a > op_live.txt

* gain from the source EMF
ac lin 1 2.2e9 2.2e9
let emf_gain = mag(v(rfout))
print emf_gain > gain.txt

* every noise source at the output
noise v(rfout) vsrc lin 1 2.2e9 2.2e9 1
setplot noise1
print all > noise.txt

* noise figure against frequency, for the datasheet curve
* After a noise run the integrated plot is current, and the spectrum is
* the plot made just before it, so it is reached with setplot previous.
ac lin 31 1e9 4e9
let sweep_gain = mag(v(rfout))
set gain_plot = $curplot
noise v(rfout) vsrc lin 31 1e9 4e9 1
setplot previous
let emf_gain = {$gain_plot}.sweep_gain
wrdata noise_sweep.txt onoise_spectrum emf_gain
.endc
.end
