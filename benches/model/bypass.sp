HIMRA model: bypass block, small signal across the band
* ----------------------------------------------------------------------
* bypass.sp    bypass cell into the follower, stack off, ports in band
* ----------------------------------------------------------------------
* The command that runs this deck puts the models, the cells and the
* tank parameters (l_tank, r_tank, c_tank) in front of it.

* supply, enable and bypass
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k
VBYP  bypin 0    {vdd}
RBYP  bypin byp  1k

* himra_core without the pad, and the off-core tanks
Xstack  rfin dn dp gn outc 0                   himra_stack
Xref    pbias nbias enb vdd 0                  himra_ref
Xbias   pbias nbias gn gn stop 0 vdd 0         himra_bias
Xbuffer outc rfout pbias nbias feed feed vdd 0 himra_buffer
Xpd     en byp enb stop gn pbias nbias vdd 0   himra_pd
Xbypass rfin outc byp enb vdd 0                himra_bypass
LTN     vdd  tn   {l_tank}
RTN     tn   dn   {r_tank}
XCTN    dn   vdd  cparasitic C={c_tank}
LTP     dp   tp   {l_tank}
RTP     tp   0    {r_tank}
XCTP    dp   0    cparasitic C={c_tank}

* wire estimates of himra_core
XWOUTC  outc  0  cparasitic C=10f
XWGN    gn    0  cparasitic C=20f
XWRFOUT rfout 0  cparasitic C=10f
XWPBIAS pbias 0  cparasitic C=15f
XWNBIAS nbias 0  cparasitic C=15f
XWENB   enb   0  cparasitic C=10f
XWSTOP  stop  0  cparasitic C=10f
XWBYP   byp   0  cparasitic C=15f
XWDN    dn    0  cparasitic C=30f
XWDP    dp    0  cparasitic C=30f
XWRFIN  rfin  0  cparasitic C=15f

* mixer-gate load
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* 50 ohm source
VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0

* test currents into XS, the drains and OUTC
IDN   0     dn   dc 0 ac 0
IDP   0     dp   dc 0 ac 0
IOUTC 0     outc dc 0 ac 0
IXS   0     xstack.xs dc 0 ac 0

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35 v(gn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

op
let stack_a = i(ltn)
let supply_a = -i(vdd)
print stack_a supply_a > op.txt

* drive from the source, then a test current into each node
ac lin 11 2.0e9 2.5e9
wrdata drive.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc) v(rfout)
alter vsrc acmag=0
alter ixs acmag=1
ac lin 11 2.0e9 2.5e9
wrdata inject_xs.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter ixs acmag=0
alter idn acmag=1
ac lin 11 2.0e9 2.5e9
wrdata inject_dn.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter idn acmag=0
alter idp acmag=1
ac lin 11 2.0e9 2.5e9
wrdata inject_dp.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
alter idp acmag=0
alter ioutc acmag=1
ac lin 11 2.0e9 2.5e9
wrdata inject_outc.txt v(rfin) v(xstack.xs) v(dn) v(dp) v(outc)
.endc
.end
