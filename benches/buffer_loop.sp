HIMRA buffer loop bench
* ----------------------------------------------------------------------
* buffer_loop.sp    buffer replica feed loop gain by double injection
* ----------------------------------------------------------------------
* The feed loop is broken where the follower's output FEED meets BIAS (XC3,
* XR4 and the replica gate), so this deck wires the five blocks itself as
* himra_core and himra do, with the probe between.

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* core with the probe at the feed output
Xstack  rfin dn dp gn outc 0             himra_stack
Xref    pbias nbias enb vdd 0            himra_ref
Xbias   pbias nbias gn gn stop 0 vdd 0   himra_bias
Xbuffer outc rfout pbias nbias feed bias vdd 0 himra_buffer
Xpd     en byp enb stop gn pbias nbias vdd 0  himra_pd
Xbypass rfin outc byp enb vdd 0          himra_bypass

* wire estimates between the blocks, as in himra_core
XWOUTC  outc  0 cparasitic C=10f
XWGN    gn    0 cparasitic C=20f
XWRFOUT rfout 0 cparasitic C=10f
XWPBIAS pbias 0 cparasitic C=15f
XWNBIAS nbias 0 cparasitic C=15f
XWENB   enb   0 cparasitic C=10f
XWSTOP  stop  0 cparasitic C=10f
XWBYP   byp   0 cparasitic C=15f
XWDN    dn    0 cparasitic C=30f
XWDP    dp    0 cparasitic C=30f
XWRFIN  rfin  0 cparasitic C=15f

* double injection, Tian
VINJ  bias  feed dc 0 ac 0
IINJ  0     bias dc 0 ac 0

* tanks, pad, port and load as in himra
LTN   vdd   tn   7n
RTN   tn    dn   9.676
XCTN  dn    vdd  cparasitic C=65f
LTP   dp    tp   7n
RTP   tp    0    9.676
XCTP  dp    0    cparasitic C=65f
XCPAD rfin  0    cparasitic C=100f
RSRC  0     rfin 50
XCL   rfout 0    cap_cmim w=10u l=10u m=1

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35 v(gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stack_a = i(ltn)
print stack_a > op_live.txt

* voltage injection
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 1e3 1e10
wrdata voltage.txt v(feed) v(bias) i(vinj)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1e3 1e10
wrdata current.txt v(feed) v(bias) i(vinj)
.endc
.end
