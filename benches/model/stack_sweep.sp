HIMRA model: stack block, single-tone sweep
* ----------------------------------------------------------------------
* stack_sweep.sp    stack with its bias and tanks, stepped tone
* ----------------------------------------------------------------------

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* stack, its bias, the bypass cell and the off-core tanks
* The bypass cell is off, so its two sides meet only through an off switch
* and a grounded node. Its OUTC side is counted with the follower.
Xstack rfin dn dp gn outc 0           himra_stack
Xref   pbias nbias enb vdd 0          himra_ref
Xbias  pbias nbias gn gn stop 0 vdd 0  himra_bias
Xpd    en byp enb stop gn pbias nbias vdd 0    himra_pd
Xbypass rfin 0 byp enb vdd 0           himra_bypass
LTN    vdd  tn   {l_tank}
RTN    tn   dn   {r_tank}
XCTN   dn   vdd  cparasitic C={c_tank}
LTP    dp   tp   {l_tank}
RTP    tp   0    {r_tank}
XCTP   dp   0    cparasitic C={c_tank}

* wire estimates of himra_core on the nets that this block drives or shares
XWGN    gn    0  cparasitic C=20f
XWPBIAS pbias 0  cparasitic C=15f
XWNBIAS nbias 0  cparasitic C=15f
XWENB   enb   0  cparasitic C=10f
XWDN    dn    0  cparasitic C=30f
XWDP    dp    0  cparasitic C=30f
XWRFIN  rfin  0  cparasitic C=15f
XWSTOP  stop  0  cparasitic C=10f
XWBYP   byp   0  cparasitic C=15f
ROUTC  outc 0    1g

* stepped tone from 50 ohm
* Each level lasts whole periods, so the steps fall on zero crossings.
.param freq=2.2e9 level_periods=48 first_dbm=-36 step_db=3 levels=11
.param slot={level_periods/freq}
BSRC  src   0    V = sqrt(0.4*pow(10, (first_dbm + step_db*min(floor(time/slot), levels-1))/10)) * sin(6.283185307179586*freq*time)
RSRC  src   rfin 50

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35 v(gn)=0.9

.save v(src) v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct
tran 5p 240n 0 11.36p
wrdata tran.txt v(src) v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
.endc
.end
