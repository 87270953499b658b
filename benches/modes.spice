* Static mode drive for the AC and compression benches: one kit buffer per
* enable, its input tied to vdd_logic or ground.

.subckt mode_transmit en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic vss
xb_tx_series en_tx_series vdd_logic vdd_logic vss sg13g2_buf_2
xb_rx_series en_rx_series vss vdd_logic vss sg13g2_buf_2
xb_tx_shunt en_tx_shunt vss vdd_logic vss sg13g2_buf_2
xb_rx_shunt en_rx_shunt vdd_logic vdd_logic vss sg13g2_buf_2
xb_ant_shunt en_ant_shunt vss vdd_logic vss sg13g2_buf_2
xb_loop_tx en_loop_tx vss vdd_logic vss sg13g2_buf_2
xb_loop_rx en_loop_rx vss vdd_logic vss sg13g2_buf_2
.ends mode_transmit

.subckt mode_receive en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic vss
xb_tx_series en_tx_series vss vdd_logic vss sg13g2_buf_2
xb_rx_series en_rx_series vdd_logic vdd_logic vss sg13g2_buf_2
xb_tx_shunt en_tx_shunt vdd_logic vdd_logic vss sg13g2_buf_2
xb_rx_shunt en_rx_shunt vss vdd_logic vss sg13g2_buf_2
xb_ant_shunt en_ant_shunt vss vdd_logic vss sg13g2_buf_2
xb_loop_tx en_loop_tx vss vdd_logic vss sg13g2_buf_2
xb_loop_rx en_loop_rx vss vdd_logic vss sg13g2_buf_2
.ends mode_receive

.subckt mode_loopback en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic vss
xb_tx_series en_tx_series vss vdd_logic vss sg13g2_buf_2
xb_rx_series en_rx_series vss vdd_logic vss sg13g2_buf_2
xb_tx_shunt en_tx_shunt vss vdd_logic vss sg13g2_buf_2
xb_rx_shunt en_rx_shunt vss vdd_logic vss sg13g2_buf_2
xb_ant_shunt en_ant_shunt vdd_logic vdd_logic vss sg13g2_buf_2
xb_loop_tx en_loop_tx vdd_logic vdd_logic vss sg13g2_buf_2
xb_loop_rx en_loop_rx vdd_logic vdd_logic vss sg13g2_buf_2
.ends mode_loopback
