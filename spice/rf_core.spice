.subckt rf_core tx_node ant_node rx_node gate_tx_series gate_tx_series_b gate_rx_series
+ gate_rx_series_b gate_tx_shunt gate_tx_shunt_b gate_rx_shunt gate_rx_shunt_b gate_ant_shunt
+ gate_ant_shunt_b gate_loop_tx gate_loop_rx body_tx_series dnw_tx_series body_rx_series
+ dnw_rx_series body_tx_shunt dnw_tx_shunt body_rx_shunt dnw_rx_shunt body_ant_shunt
+ dnw_ant_shunt vdd vss vss_rf

* SWITCH DEVICES
* Each in its own isolated p-well, whose body and deep n-well are pins: their
* well junctions stand in the level above (spice/rf_core_wells.spice).
xswitch tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt bias vss vss_rf body_tx_series body_rx_series
+ body_tx_shunt body_rx_shunt body_ant_shunt switch_core

* BODY DRIVES
* A body follows its gate: at the tap's level when the device is on, at vss
* when it is off. on and off are the level shifter's out and out_b.
xdrive_tx_series gate_tx_series gate_tx_series_b level body_tx_series dnw_tx_series vdd vss body_drive
xdrive_rx_series gate_rx_series gate_rx_series_b level body_rx_series dnw_rx_series vdd vss body_drive
xdrive_tx_shunt gate_tx_shunt gate_tx_shunt_b level body_tx_shunt dnw_tx_shunt vdd vss body_drive
xdrive_rx_shunt gate_rx_shunt gate_rx_shunt_b level body_rx_shunt dnw_rx_shunt vdd vss body_drive
xdrive_ant_shunt gate_ant_shunt gate_ant_shunt_b level body_ant_shunt dnw_ant_shunt vdd vss body_drive

* BODY TAP
* The on-body level, apart from the RF bias, so that the charge the bodies
* take at a mode change does not move the RF nodes.
xtap vdd level vss body_tap

* MID-RAIL BIAS
xbias vdd bias vss bias_divider

* LOOPBACK PATH
* The loop switches stay on the substrate with their body at vss (design
* notes, Isolated core).
xloop tx_node rx_node gate_loop_tx gate_loop_rx bias vss loopback

.ends rf_core
