sparams_loopback: loopback gain at 10 GHz, ANT terminated

.include spice/tr_switch.spice
.include benches/modes.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
lgnd vss 0 50p
rgnd vss 0 100

* MODE
xmode en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic 0 mode_loopback

xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss tr_switch

* PORTS
vtx tx 0 dc 0 ac 1 portnum 1 z0 50
vant ant 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 1 10e9 10e9 0
let gain_db = db(s_3_1)
print gain_db
.endc
.end
