* ----------------------------------------------------------------------
* himra_buffer.cir   source-follower buffer into mixer gate load
* ----------------------------------------------------------------------
.subckt himra_buffer OUTC RFOUT PBIAS NBIAS VDD VSS

* follower
XM1  VDD     OUTC    RFOUT   VSS  sg13_lv_nmos w=54u l=0.13u ng=15 m=1    $ gm for noise, Cgd holds Cin to 40 fF
XC1  OUTC    VSS     cparasitic C=5f                                      $ gate wire
XC4  RFOUT   VSS     cparasitic C=10f                                     $ output wire

* sink
XM2  RFOUT   MIRROR  DEGEN   VSS  sg13_lv_nmos w=34u l=0.13u ng=68 m=1    $ 68 fingers of XM4, short L for low off leakage
XR1  DEGEN   VSS     VSS     rppd w=20u l=22u m=1 b=0                     $ 290 ohm, 0.18 V drop sets sink noise

* sink reference
* NBIAS is left unconnected: the sink copies this local diode, fed from
* PBIAS, so its 68 fingers hang no gate load on the reference.
XM3  MIRROR  PBIAS   VDD     VDD  sg13_lv_pmos w=8u l=1u ng=1 m=1         $ unit, 10 uA
XM4  MIRROR  MIRROR  DIODE   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    $ one sink finger
XR2  DIODE   VSS     VSS     rppd w=1u l=83.4u m=1 b=0                    $ 21.5 kohm, trimmed for 626 uA sink
XC2  MIRROR  VSS     cap_cmim w=18u l=18u m=1                             $ 0.5 pF, filters reference noise

* gate bias
XM5a BIAS    PBIAS   STACK   VDD  sg13_lv_pmos w=8u l=1u ng=1 m=1         $ two stacked units, 5 uA
XM5b STACK   PBIAS   VDD     VDD  sg13_lv_pmos w=8u l=1u ng=1 m=1         $ second unit in series
XM6  BIAS    BIAS    REPLICA VSS  sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1    $ one follower finger
XR3  REPLICA VSS     VSS     rppd w=0.5u l=184u m=1 b=0                   $ 94 kohm, RFOUT near 0.35 V
XC3  BIAS    VSS     cap_cmim w=18u l=18u m=1                             $ 0.5 pF, shorts XR3 noise
XR4  BIAS    OUTC    VSS     rhigh w=0.5u l=24u m=1 b=0                   $ 78 kohm, little noise current into OUTC

.ends himra_buffer
