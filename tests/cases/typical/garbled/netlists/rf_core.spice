* rf_core, extracted by the project
.subckt rf_core a b
.ends
