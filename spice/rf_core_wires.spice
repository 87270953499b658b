* Routes outside the drawn core. Inside it every net is extracted. Estimates use
* the PDK's substrate capacitance of TopMetal2 (4.4 aF/um2 and 34 aF/um of
* edge) and Metal3 (12 aF/um2 and 31 aF/um of edge).

.subckt rf_core_wires tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt gate_loop_tx gate_loop_rx gate_tx_series_b gate_rx_series_b
+ gate_tx_shunt_b gate_rx_shunt_b gate_ant_shunt_b vdd vss

* RF ROUTES
* 100 um of 10 um TopMetal2 from the core edge to the DC block of each port match
xw_tx_node tx_node vss cparasitic c=12f
xw_ant_node ant_node vss cparasitic c=12f
xw_rx_node rx_node vss cparasitic c=12f

* GATE ROUTES
* 150 um of 1 um Metal3 from each level shifter to the core
xw_gate_tx_series gate_tx_series vss cparasitic c=10f
xw_gate_rx_series gate_rx_series vss cparasitic c=10f
xw_gate_tx_shunt gate_tx_shunt vss cparasitic c=10f
xw_gate_rx_shunt gate_rx_shunt vss cparasitic c=10f
xw_gate_ant_shunt gate_ant_shunt vss cparasitic c=10f
xw_gate_loop_tx gate_loop_tx vss cparasitic c=10f
xw_gate_loop_rx gate_loop_rx vss cparasitic c=10f
* and from each level shifter's out_b to its body drive
xw_gate_tx_series_b gate_tx_series_b vss cparasitic c=10f
xw_gate_rx_series_b gate_rx_series_b vss cparasitic c=10f
xw_gate_tx_shunt_b gate_tx_shunt_b vss cparasitic c=10f
xw_gate_rx_shunt_b gate_rx_shunt_b vss cparasitic c=10f
xw_gate_ant_shunt_b gate_ant_shunt_b vss cparasitic c=10f

.ends rf_core_wires
