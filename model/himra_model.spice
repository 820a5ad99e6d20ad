* ----------------------------------------------------------------------
* himra_model.spice    HIMRA model with the pins of himra
* ----------------------------------------------------------------------
* The model card himra_fit comes from the model bench, which fits it at
* one corner; EN and VDD are not modelled.
.subckt himra_model RFIN RFOUT EN BYP VDD VSS
NMODEL RFIN RFOUT OUTC VSS himra_fit
.ends himra_model
