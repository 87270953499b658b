.subckt level_shifter in out
.ends
