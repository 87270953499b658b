* Estimates use the PDK's substrate capacitance of TopMetal1 (5.6 aF/um2 and
* 37 aF/um of edge) and Metal3 (12 aF/um2 and 31 aF/um of edge), plus 5 fF for
* the drain straps over the finger rows of each device on an RF node.

.subckt rf_core_wires tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt gate_loop_tx gate_loop_rx vdd vss

* RF NODES
* 200 um of 10 um TopMetal1 bus (27 fF) to the series, shunt and loop drains and the DC block
xw_tx_node tx_node vss cparasitic c=40f
* 250 um of 10 um TopMetal1 bus (34 fF) to both series devices, the ANT shunt and the DC block
xw_ant_node ant_node vss cparasitic c=50f
xw_rx_node rx_node vss cparasitic c=40f

* GATE NETS
* 150 um of 1 um Metal3 (11 fF) from each level shifter to its gate resistor
xw_gate_tx_series gate_tx_series vss cparasitic c=10f
xw_gate_rx_series gate_rx_series vss cparasitic c=10f
xw_gate_tx_shunt gate_tx_shunt vss cparasitic c=10f
xw_gate_rx_shunt gate_rx_shunt vss cparasitic c=10f
xw_gate_ant_shunt gate_ant_shunt vss cparasitic c=10f
xw_gate_loop_tx gate_loop_tx vss cparasitic c=10f
xw_gate_loop_rx gate_loop_rx vss cparasitic c=10f

.ends rf_core_wires
