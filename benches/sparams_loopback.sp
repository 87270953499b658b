sparams_loopback: loopback gain at 10 GHz, ANT terminated in r_ant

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
+ en_loop_tx en_loop_rx vdd_logic 0 mode_loopback

xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss vss_rf tr_switch

* FEED LEVELS
* Every body and deep n-well starts at its feed level in loopback, or the
* operating point can land on a false one (design review, finding 20).
.include build/feeds/loopback.spice

* PORTS
vtx tx 0 dc 0 ac 1 portnum 1 z0 50
* ANT is a load, not a port, at 50 ohm or open.
rant ant 0 {r_ant}
vrx rx 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* BODY AND DEEP N-WELL OFFSETS
* The operating point of the S-parameter run, every body and deep n-well
* beside its feed; measure.bodies sets the worst of each kind.
op
shell PYTHONPATH=$ROOT python3 -m measure.feeds levels loopback --script feed_levels.sp
source feed_levels.sp
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv tap_offset_mv

sp lin 81 9e9 11e9 0
* 81 points put 10 GHz at index 40
let gain_db = db(s_2_1[40])
print gain_db
* curve for the datasheet: frequency, then TX-RX gain in dB
wrdata sparams_loopback.txt db(s_2_1)
.endc
.end
