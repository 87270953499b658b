.subckt wells vss
* five wells as the drawn core has them: the two series devices alike, the two
* shunts alike, the ANT shunt on its own
xwell_tx_series body_tx_series dnw_tx_series vss isolbox w=10u l=10u
xwell_rx_series body_rx_series dnw_rx_series vss isolbox w=10u l=10u
xwell_tx_shunt body_tx_shunt dnw_tx_shunt vss isolbox w=12u l=12u
xwell_rx_shunt body_rx_shunt dnw_rx_shunt vss isolbox w=12u l=12u
xwell_ant_shunt body_ant_shunt dnw_ant_shunt vss isolbox w=14u l=14u
.ends wells
