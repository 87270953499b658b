* an extraction whose capacitor lost its value
.subckt core tx_node ant_node rx_node vss
C0 tx_node vss 2.0e-15
C1 ant_node vss two
C2 rx_node vss 1e-15
.ends core
