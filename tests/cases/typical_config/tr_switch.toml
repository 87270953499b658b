# A configuration for the tests of scripts/typical_table.py: its [[spec]] rows
# name the rows of the tables in tests/cases/typical, and it includes the
# file that holds the locked one.
include = "tests/cases/typical_config/tr_switch.limits.toml"

[[spec]]
name = "startup"
figure = "powerup.gates_defined"
min = 7
about = "Gate drives at their reset state after power-up with reset held"
