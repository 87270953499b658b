.include rf_core.spice

.subckt tr_switch tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt
+ en_ant_shunt en_loop_tx en_loop_rx vdd vdd_logic vss
xcore tx_node ant_node rx_node gate_tx_series gate_rx_series gate_tx_shunt
+ gate_rx_shunt gate_ant_shunt gate_loop_tx gate_loop_rx vdd vss rf_core
xls_tx_series en_tx_series gate_tx_series vdd_logic vdd vss level_shifter
xmatch_tx tx tx_node vss port_match
xmatch_rx rx rx_node vss port_match
.ends tr_switch
