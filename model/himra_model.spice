* ----------------------------------------------------------------------
* himra_model.spice    HIMRA model with the pins of himra
* ----------------------------------------------------------------------
* The model card himra_fit comes from the model bench, which fits it at
* one corner. BYP selects the mode. EN and VDD are not modelled.
.subckt himra_model RFIN RFOUT EN BYP VDD VSS
NMODEL RFIN RFOUT OUTC BYP VSS himra_fit
.ends himra_model
