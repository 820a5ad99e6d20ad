HIMRA model: stack block, small signal and noise
* ----------------------------------------------------------------------
* stack.sp    stack with its bias and tanks, ports across the band
* ----------------------------------------------------------------------
* The command that runs this deck puts the models, the cells and the
* tank parameters (l_tank, r_tank, c_tank) in front of it.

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

* 50 ohm source, noiseless as in the noise bench
VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0

* OUTC open, held at DC only
ROUTC outc  0    1g noisy=0

* test currents into XS, the drains and OUTC
IDN   0     dn   dc 0 ac 0
IDP   0     dp   dc 0 ac 0
IOUTC 0     outc dc 0 ac 0
IXS   0     xstack.xs dc 0 ac 0

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35 v(gn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

op
let stack_a = i(ltn)
print stack_a > op.txt

* drive from the source, at the tone and at twice it, then across the band
ac lin 3 2.2e9 4.4e9
wrdata drive.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
ac lin 11 2.0e9 2.5e9
wrdata drive_band.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)

* a test current into each node, source at rest
alter vsrc acmag=0
alter ixs acmag=1
ac lin 3 2.2e9 4.4e9
wrdata inject_xs.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
ac lin 11 2.0e9 2.5e9
wrdata inject_xs_band.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter ixs acmag=0
alter idn acmag=1
ac lin 3 2.2e9 4.4e9
wrdata inject_dn.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
ac lin 11 2.0e9 2.5e9
wrdata inject_dn_band.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter idn acmag=0
alter idp acmag=1
ac lin 3 2.2e9 4.4e9
wrdata inject_dp.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
ac lin 11 2.0e9 2.5e9
wrdata inject_dp_band.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter idp acmag=0
alter ioutc acmag=1
ac lin 3 2.2e9 4.4e9
wrdata inject_outc.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
ac lin 11 2.0e9 2.5e9
wrdata inject_outc_band.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter ioutc acmag=0
alter vsrc acmag=1

* every noise source at OUTC, for the drain noise device by device
noise v(outc) vsrc lin 1 2.2e9 2.2e9 1
print all > noise_outc.txt
.endc
.end
