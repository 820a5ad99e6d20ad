HIMRA model: follower block, single-tone sweep
* ----------------------------------------------------------------------
* buffer_sweep.sp    follower into its load, stepped tone at OUTC
* ----------------------------------------------------------------------

* supply and enable
VDD   vdd   0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* follower and the blocks that bias it
* The drive holds OUTC, so the bypass cell's OUTC side would load only the
* drive. It is left out because it nearly doubles the run time and moves
* the response by under 0.01 dB.
Xbuffer outc rfout pbias nbias feed feed vdd 0 himra_buffer
Xref    pbias nbias enb vdd 0           himra_ref
Xpd     en byp enb stop gn pbias nbias vdd 0     himra_pd
RGN     gn    0  1g

* wire estimates of himra_core; OUTC's is counted here, on the follower side
XWOUTC  outc  0  cparasitic C=10f
XWRFOUT rfout 0  cparasitic C=10f
XWPBIAS pbias 0  cparasitic C=15f
XWNBIAS nbias 0  cparasitic C=15f
XWENB   enb   0  cparasitic C=10f
XWSTOP  stop  0  cparasitic C=10f
XWBYP   byp   0  cparasitic C=15f

* mixer-gate load
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* stepped tone into OUTC through a large capacitor
* The follower compresses by slew into its load, so the sweep is taken at
* 2.2 GHz and never from DC.
.param freq=2.2e9 level_periods=32 first_v=0.02 step_db=2 levels=16
.param slot={level_periods/freq}
BDRV  drive 0    V = first_v*pow(10, step_db*min(floor(time/slot), levels-1)/20) * sin(6.283185307179586*freq*time)
CDRV  drive outc 100p

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35

.save v(outc) v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct
tran 5p 232.73n 0 11.36p
wrdata tran.txt v(outc) v(rfout)
.endc
.end
