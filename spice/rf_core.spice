.subckt rf_core tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt gate_loop_tx gate_loop_rx vdd vss

* SWITCH DEVICES
xswitch tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt bias vss switch_core

* MID-RAIL BIAS
xbias vdd bias vss bias_divider

* LOOPBACK PATH
xloop tx_node rx_node gate_loop_tx gate_loop_rx bias vss loopback

.ends rf_core
