HIMRA model: follower block, small signal and noise
* ----------------------------------------------------------------------
* buffer.sp    follower with its bias, ports across the band
* ----------------------------------------------------------------------

* supply and enable
VDD   vdd   0    {vdd}
VDDB  vddb  0    {vdd}
VEN   enin  0    {vdd}
REN   enin  en   1k

* bypass off
VBYP  bypin 0    0
RBYP  bypin byp  1k

* follower, the blocks that bias it, and the bypass cell off
* Only the bypass cell's OUTC side is counted here; its RFIN side is the
* stack's.
Xbuffer outc rfout pbias nbias feed feed vddb 0 himra_buffer
Xref    pbias nbias enb vdd 0           himra_ref
Xpd     en byp enb stop gn pbias nbias vdd 0     himra_pd
Xbypass 0 outc byp enb vdd 0            himra_bypass
RGN     gn    0  1g noisy=0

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

* a second load alone, for its admittance
VLOAD load  0    dc 0 ac 1
XCL2  load  0    cap_cmim w=10u l=10u m=1

* OUTC held at its own bias through a large capacitor
* R4 needs microseconds to move OUTC through 100 pF, so OUTC keeps the
* operating point of the follower and still follows the drive.
VDRV  drive 0    dc 0 ac 0
CDRV  drive outc 100p

* PGATE held at AC ground for the push alone, open unless altered
CPG   xbuffer.pgate 0 1e-18

* test currents
IOUTC 0     outc  dc 0 ac 0
IOUT  0     rfout dc 0 ac 0

.nodeset v(pbias)={vdd - 0.5} v(nbias)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noacct

op
let buffer_a = -i(vddb)
print buffer_a > op.txt

* output noise with OUTC at AC ground
noise v(rfout) vdrv lin 1 2.2e9 2.2e9 1
print onoise_spectrum > noise_out.txt

* output impedance into the load, OUTC at AC ground
alter iout acmag=1
ac lin 11 2.0e9 2.5e9
wrdata zout.txt v(rfout) i(vload)

* two-port of the follower with OUTC let go
alter cdrv=1e-18
ac lin 11 2.0e9 2.5e9
wrdata inject_out.txt v(outc) v(rfout) v(xbuffer.pgate)
alter iout acmag=0
alter ioutc acmag=1
ac lin 11 2.0e9 2.5e9
wrdata inject_outc.txt v(outc) v(rfout) v(xbuffer.pgate)

* the same two-port with PGATE held, so that only the push transconducts
alter cpg=1n
ac lin 1 2.2e9 2.2e9
wrdata held_outc.txt v(outc) v(rfout)
alter ioutc acmag=0
alter iout acmag=1
ac lin 1 2.2e9 2.2e9
wrdata held_out.txt v(outc) v(rfout)
.endc
.end
