* ----------------------------------------------------------------------
* himra_ref.cir      beta-multiplier current reference
* ----------------------------------------------------------------------
.subckt himra_ref PBIAS NBIAS ENB VDD VSS

* PTAT core
XM1  NBIAS NBIAS VSS   VSS sg13_lv_nmos w=4u l=1u ng=1 m=1       $ unit sink, sets NBIAS
XM2  PBIAS NBIAS RS    VSS sg13_lv_nmos w=32u l=1u ng=8 m=1      $ K = 8 as unit fingers
XR1  RS    TAIL  VSS   rppd w=1u l=39.2u m=1 b=0                 $ 10.1 kohm for 10 uA
XM3  NBIAS PBIAS VDD   VDD sg13_lv_pmos w=7u l=1u ng=1 m=1       $ 7/8 offsets NMOS copy DIBL
XM4  PBIAS PBIAS VDD   VDD sg13_lv_pmos w=8u l=1u ng=1 m=1       $ unit source, sets PBIAS

* power-down foot
XM11 EN    ENB   VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1   $ local EN, one gate load
XM12 EN    ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   $ minimum inverter, no static current
XM10 TAIL  EN    VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1    $ 0.16 kohm, cuts XM2 leakage

* start-up
XM5  MID   ENB   VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1   $ opens the pull-up with EN low
XM6  START NBIAS MID   VDD sg13_lv_pmos w=0.3u l=40u ng=1 m=1    $ weak pull-up, idle 0.1 uA
XM7  START NBIAS VSS   VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1   $ trips near 2 uA in the unit
XM8  START ENB   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ holds the kick off with EN low
XM9  PBIAS START NBIAS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1     $ kick, off once NBIAS is up

.ends himra_ref
