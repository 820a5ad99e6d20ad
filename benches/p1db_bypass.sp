HIMRA p1db bench in bypass: one level of the power sweep
* ----------------------------------------------------------------------
* p1db_bypass.sp    single-tone level at 2.2 GHz in bypass
* ----------------------------------------------------------------------
* meas/bypass_sweep.py runs this deck once for each level, each in its own
* folder, and puts .param level_dbm in front of it.
.include ../spice/himra_core.spice
.include ../spice/himra.spice

* supply, enable and bypass
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k

* tone at one level from the start
* The bypass path has no loop to settle, so the level is read over the
* last 20 of 60 periods. At +1 dBm the gain read after 40 periods lies
* 0.001 dB from that read after 110.
.param freq=2.2e9
BSRC  src   0    V = sqrt(0.4*pow(10, level_dbm/10)) * sin(6.283185307179586*freq*time)
VAC   src   emf  dc 0 ac 2
RSRC  emf   rfin 50

* lna and mixer-gate load
XDUT  rfin  rfout en byp vdd 0 himra
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(xdut.xcore.pbias)={vdd - 0.5} v(xdut.xcore.nbias)=0.35 v(xdut.xcore.gn)=0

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
* Only the two written nodes are kept, since the RF fingers' nodes fill
* gigabytes.
save v(src) v(rfout)
tran 2.2727p 27.28n 0 2.2727p
wrdata tran.txt v(src) v(rfout)
.endc
.end
