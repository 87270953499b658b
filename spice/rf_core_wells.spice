.subckt rf_core_wells tx_node ant_node rx_node gate_tx_series gate_tx_series_b gate_rx_series
+ gate_rx_series_b gate_tx_shunt gate_tx_shunt_b gate_rx_shunt gate_rx_shunt_b gate_ant_shunt
+ gate_ant_shunt_b gate_loop_tx gate_loop_rx vdd vss vss_rf

* DRAWN CORE
xcore tx_node ant_node rx_node gate_tx_series gate_tx_series_b gate_rx_series
+ gate_rx_series_b gate_tx_shunt gate_tx_shunt_b gate_rx_shunt gate_rx_shunt_b gate_ant_shunt
+ gate_ant_shunt_b gate_loop_tx gate_loop_rx body_tx_series dnw_tx_series body_rx_series
+ dnw_rx_series body_tx_shunt dnw_tx_shunt body_rx_shunt dnw_rx_shunt body_ant_shunt
+ dnw_ant_shunt vdd vss vss_rf rf_core

* WELL JUNCTIONS
* Magic extracts no isolbox, so each switch device's two well junctions stand
* here, one isolbox a drawn well, with the drawn areas that layout/well_areas.py
* compares with the GDS.
* tx_series: 50 fingers, footprint 51.74 x 18.94 um, p-well 48.58 x 15.78 um (estimate)
xwell_tx_series body_tx_series dnw_tx_series vss isolbox w=51.74u l=18.94u aw=766.59p pw=128.72u
* rx_series: 50 fingers, footprint 51.74 x 18.94 um, p-well 48.58 x 15.78 um (estimate)
xwell_rx_series body_rx_series dnw_rx_series vss isolbox w=51.74u l=18.94u aw=766.59p pw=128.72u
* tx_shunt: 47 fingers, footprint 49.25 x 18.94 um, p-well 46.09 x 15.78 um (estimate)
xwell_tx_shunt body_tx_shunt dnw_tx_shunt vss isolbox w=49.25u l=18.94u aw=727.30p pw=123.74u
* rx_shunt: 47 fingers, footprint 49.25 x 18.94 um, p-well 46.09 x 15.78 um (estimate)
xwell_rx_shunt body_rx_shunt dnw_rx_shunt vss isolbox w=49.25u l=18.94u aw=727.30p pw=123.74u
* ant_shunt: 38 fingers, footprint 41.78 x 18.94 um, p-well 38.62 x 15.78 um (estimate)
xwell_ant_shunt body_ant_shunt dnw_ant_shunt vss isolbox w=41.78u l=18.94u aw=609.42p pw=108.80u

.ends rf_core_wells
