Matched resistive pad for the noise measurement
* ----------------------------------------------------------------------
* resistive_pad.sp    known noise figure for meas/noise.py
* ----------------------------------------------------------------------
* A 6.02 dB T pad matched to 50 ohm (arms 16.61 ohm, shunt 66.93 ohm)
* between a noiseless source and a noiseless load.  Its noise factor is
* F = 1 + (L - 1) T / 290 at its own temperature T.  The test sets T by
* rewriting the .temp line of a copy.

.temp 27

VSRC  src   0    dc 0 ac 1
RSRC  src   rfin 50 noisy=0
RA    rfin  mid  16.61
RSH   mid   0    66.93
RB    mid   rfout 16.61
RLOAD rfout 0    50 noisy=0

.control
set num_threads=1
ac lin 1 2.2e9 2.2e9
let emf_gain = mag(v(rfout))
print emf_gain > gain.txt
noise v(rfout) vsrc lin 1 2.2e9 2.2e9 1
setplot noise1
print all > noise.txt
.endc
.end
