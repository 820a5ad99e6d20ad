HIMRA model: follower alone, single-tone sweep
* ----------------------------------------------------------------------
* follower.sp    model follower into the load, stepped tone at OUTC
* ----------------------------------------------------------------------

* model in the amplifier mode with OUTC driven and RFIN at rest
NDUT  rfin  rfout outc 0 0 himra_fit
RSRC  rfin  0    50

* mixer-gate load
XCL   rfout 0    cap_cmim w=10u l=10u m=1

* the same stepped tone as the follower block sweep
.param freq=2.2e9 level_periods=32 first_v=0.02 step_db=2 levels=16
.param slot={level_periods/freq}
BDRV  outc  0    V = first_v*pow(10, step_db*min(floor(time/slot), levels-1)/20) * sin(6.283185307179586*freq*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct
tran 5p 232.73n 0 5p
wrdata tran.txt v(outc) v(rfout)
.endc
.end
