.subckt rf_core_wells body_tx_series dnw_tx_series body_rx_series dnw_rx_series body_tx_shunt
+ dnw_tx_shunt body_rx_shunt dnw_rx_shunt body_ant_shunt dnw_ant_shunt vss

* WELL JUNCTIONS
* Magic extracts no isolbox, so each switch device's two well junctions stand
* here, beside the drawn core in tr_switch, one isolbox a drawn well, with the drawn footprint (deep n-well with its
* n-well ring), isolated p-well area and perimeter, which layout/well_areas.py
* compares with build/layout/rf_core.gds. The n-well ring is 1.58 um wide, not
* the 1.05 um of the model's inner area, so the p-well is given as drawn.
* tx_series: 50 fingers, footprint 51.74 x 15.74 um, p-well 48.58 x 12.58 um
xwell_tx_series body_tx_series dnw_tx_series vss isolbox w=51.74u l=15.74u aw=611.14p pw=122.32u
* rx_series: 50 fingers, footprint 51.74 x 15.74 um, p-well 48.58 x 12.58 um
xwell_rx_series body_rx_series dnw_rx_series vss isolbox w=51.74u l=15.74u aw=611.14p pw=122.32u
* tx_shunt: 47 fingers, footprint 49.25 x 16.34 um, p-well 46.09 x 13.18 um
xwell_tx_shunt body_tx_shunt dnw_tx_shunt vss isolbox w=49.25u l=16.34u aw=607.47p pw=118.54u
* rx_shunt: 47 fingers, footprint 49.25 x 16.34 um, p-well 46.09 x 13.18 um
xwell_rx_shunt body_rx_shunt dnw_rx_shunt vss isolbox w=49.25u l=16.34u aw=607.47p pw=118.54u
* ant_shunt: 38 fingers, footprint 41.78 x 16.34 um, p-well 38.62 x 13.18 um
xwell_ant_shunt body_ant_shunt dnw_ant_shunt vss isolbox w=41.78u l=16.34u aw=509.01p pw=103.60u

.ends rf_core_wells
