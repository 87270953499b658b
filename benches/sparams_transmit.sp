sparams_transmit: S-parameters in transmit, 9 to 11 GHz

.include spice/tr_switch.spice
* 1 pS from every node to ground: without it the operating point of the
* extracted isolated core failed in some runs (design notes, Isolated core).
.options rshunt=1e12
.include benches/modes.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
* The return is a bench condition: each row holds at 1 pH and 50 pH. The
* shunt returns' own ground, vss_rf, is joined to the chip ground apart from
* vss, through a return of its own.
lgnd vss 0 {l_return}
lgnd_rf vss_rf 0 {l_return}

* MODE
xmode en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic 0 mode_transmit

xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss vss_rf tr_switch

* FEED LEVELS
* Every body and deep n-well starts at its feed level in transmit, or the
* operating point can land on a false one (design review, finding 20).
.include build/feeds/transmit.spice

* PORTS
vtx tx 0 dc 0 ac 1 portnum 1 z0 50
vant ant 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1

* BODY AND DEEP N-WELL OFFSETS
* The operating point of the S-parameter run, every body and deep n-well
* beside its feed; measure.bodies sets the worst of each kind.
op
shell PYTHONPATH=$ROOT python3 -m measure.feeds levels transmit --script feed_levels.sp
source feed_levels.sp
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv tap_offset_mv

sp lin 81 9e9 11e9 0
* 81 points put 10 GHz at index 40
let isolation_tx_rx_db = -db(s_3_1[40])
let il_max_db = -vecmin(db(s_2_1))
let rl_ant_min_db = -vecmax(db(s_2_2))
let rl_tx_min_db = -vecmax(db(s_1_1))
print il_max_db isolation_tx_rx_db rl_ant_min_db rl_tx_min_db
* curves for the datasheet: frequency, then TX-ANT, TX-RX, TX and ANT return, in dB
wrdata sparams_transmit.txt db(s_2_1) db(s_3_1) db(s_1_1) db(s_2_2)
.endc
.end
