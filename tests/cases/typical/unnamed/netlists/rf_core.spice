.subckt rf_core a b
.ends
