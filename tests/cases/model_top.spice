.include rf_core.spice
.include rf_core_wells.spice

.subckt tr_switch tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt
+ en_ant_shunt en_loop_tx en_loop_rx vdd vdd_logic vss vss_rf
xcore tx_node ant_node rx_node gate_tx_series gate_tx_series_b gate_rx_series
+ gate_rx_series_b gate_tx_shunt gate_tx_shunt_b gate_rx_shunt gate_rx_shunt_b gate_ant_shunt
+ gate_ant_shunt_b gate_loop_tx gate_loop_rx body_tx_series dnw_tx_series body_rx_series
+ dnw_rx_series body_tx_shunt dnw_tx_shunt body_rx_shunt dnw_rx_shunt body_ant_shunt
+ dnw_ant_shunt vdd vss vss_rf rf_core
xwells body_tx_series dnw_tx_series body_rx_series dnw_rx_series body_tx_shunt
+ dnw_tx_shunt body_rx_shunt dnw_rx_shunt body_ant_shunt dnw_ant_shunt vss rf_core_wells
xls_tx_series en_tx_series gate_tx_series gate_tx_series_b vdd_logic vdd vss level_shifter
xmatch_tx tx tx_node vss port_match
xmatch_ant ant ant_node vss port_match_ant
xmatch_rx rx rx_node vss port_match
.ends tr_switch
