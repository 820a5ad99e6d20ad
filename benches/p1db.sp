HIMRA p1db bench
* ----------------------------------------------------------------------
* p1db.sp    single-tone power sweep at 2.2 GHz
* ----------------------------------------------------------------------
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* stepped tone
* Each level lasts 64 whole periods, so the steps fall on zero crossings of
* the tone; meas/p1db.py reads the last 20 periods of every level.
.param freq=2.2e9 level_periods=64 first_dbm=-40 step_db=2 levels=16
.param slot={level_periods/freq}
BSRC  src   0    V = sqrt(0.4*pow(10, (first_dbm + step_db*min(floor(time/slot), levels-1))/10)) * sin(6.283185307179586*freq*time)
VAC   src   emf  dc 0 ac 2
RSRC  emf   rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* small-signal reference at exactly 2.2 GHz
* VAC carries the ac drive alone and is 0 V in the transient.
ac lin 1 2.2e9 2.2e9
let ac_gain = abs(v(rfout))
print ac_gain > ac.txt

* 200 points a period: coarser steps of gear damp the tone
* Only the two written nodes are kept. With every node of the extracted
* RF fingers kept, one run held about 8 GB.
save v(src) v(rfout)
tran 2.2727p 465.455n 0 2.2727p
wrdata tran.txt v(src) v(rfout)
.endc
.end
