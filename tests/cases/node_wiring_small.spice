* a tiny extraction with one capacitor of each kind on each RF node
.subckt core tx_node ant_node rx_node vss vss_rf
X0 ant_node xswitch_g_tx_series tx_node body_tx_series sg13_hv_nmos w=4u l=0.45u
C0 tx_node vss 2.0e-15
C1 vss_rf tx_node 0.5f
C2 tx_node body_tx_series 1e-15
C3 dnw_tx_series tx_node 0.25e-15
C4 tx_node xswitch_g_tx_series 1.5e-15
C5 tx_node ant_node 3e-15
C6 ant_node rx_node 4e-15
C7 ant_node xswitch_return_ant
+ 6e-15
C8 rx_node gate_rx_shunt 1e-15
C9 body_rx_series dnw_rx_series 9e-15
.ends core
