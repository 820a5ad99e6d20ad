* ----------------------------------------------------------------------
* himra_pd.cir    power-down switches on the enable pin
* ----------------------------------------------------------------------
.subckt himra_pd EN ENB GN PBIAS NBIAS VDD VSS

* enable inverter
XMIP   ENB  EN   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ drives three gates in under 1 ns
XMIN   ENB  EN   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ half the PMOS width for a mid-rail trip

* bias clamps
XMGN   GN    ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1      $ empties Cdec in about 10 ns
XMNB   NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ small, NBIAS carries under 1 pF
XMPB   PBIAS EN  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ lifts about 1 pF of mirror gates
.ends himra_pd
