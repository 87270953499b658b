compression: input 1 dB compression at TX in transmit, 10 GHz

.include spice/tr_switch.spice
* 1 pS from every node to ground: without it the operating point of the
* extracted isolated core failed in some runs (design notes, Isolated core).
.options rshunt=1e12
.include benches/modes.spice

* KLU solves this circuit about twice as fast as ngspice's default solver,
* with figures equal within 0.001 dB.
.options klu

.param pin_dbm=0
.param amp={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
* The return inductance is damped by 100 ohm, or the transient stalls on vss.
* The shunt returns' own ground, vss_rf, has a return of its own, as vss.
lgnd vss 0 50p
rgnd vss 0 100
lgnd_rf vss_rf 0 50p
rgnd_rf vss_rf 0 100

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
* The source amplitude is twice the available voltage, so pin_dbm is the
* available power from 50 ohm.
vtx tx_src 0 dc 0 sin(0 {amp} 10e9)
rtx tx_src tx 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
option method=gear
save v(tx_src) v(ant) v(vss)
* Inner nets are named whole, so that the names of the extracted core can
* stand in for them.
* The body nets of the switch devices are tr_switch's own, where the core
* (xcore) meets its wells' level (xwells).
set inner = ( xcore.xswitch.g_tx_series xcore.xswitch.g_rx_series
+ xcore.xswitch.g_tx_shunt xcore.xswitch.g_rx_shunt xcore.xswitch.g_ant_shunt
+ xcore.xloop.g_loop_tx xcore.xloop.g_loop_rx xcore.xswitch.return_tx
+ xcore.xswitch.return_rx xcore.xswitch.return_ant xcore.xloop.inner_tx
+ xcore.xloop.inner_rx )
set bodies = ( body_tx_series body_rx_series body_tx_shunt body_rx_shunt
+ body_ant_shunt )
save v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node)
foreach node $inner
  save v(xdut.{$node})
end

* JUNCTIONS
* One pair a junction: its n side, an RF node, shunt return or loop inner
* node, then the body net on its p side, so that each is measured against its
* own body. A node on devices of different bodies takes one pair a body:
* the drain and source of each switch device against its own body, then
* those of the two loop switches, which stay on the substrate, against vss.
* Inner nets come from the lists above (8 to 12: the three shunt returns, the
* two loop inner nodes), since only a whole name there takes the extracted
* core's name.
set junctions = ( xdut.tx_node xdut.$bodies[1] xdut.ant_node xdut.$bodies[1]
+ xdut.ant_node xdut.$bodies[2] xdut.rx_node xdut.$bodies[2]
+ xdut.tx_node xdut.$bodies[3] xdut.$inner[8] xdut.$bodies[3]
+ xdut.rx_node xdut.$bodies[4] xdut.$inner[9] xdut.$bodies[4]
+ xdut.ant_node xdut.$bodies[5] xdut.$inner[10] xdut.$bodies[5]
+ xdut.tx_node vss xdut.$inner[11] vss xdut.rx_node vss xdut.$inner[12] vss )
echo $junctions > junctions.txt
set columns = ( )
foreach net $junctions
  save v($net)
  set columns = ( $columns v($net) )
end

* BODY AND DEEP N-WELL OFFSETS
* The transient's first point is its operating point, the same in every run
* of the sweep, so the first run's is read: every body and deep n-well beside
* its feed in transmit; measure.bodies sets the worst of each kind.
shell PYTHONPATH=$ROOT python3 -m measure.feeds levels transmit --point first --script feed_levels.sp --saves feed_saves.sp
source feed_saves.sp
set offsets_read = 0

* JUNCTION AND OXIDE
* Each stress file holds the largest voltage across the gate oxide of any
* switch, then the two nets of each junction in the order of the list, each at
* every time point; measure.compression takes the forward bias from them. An
* oxide is taken from the gate to drain, source and body.
define worse(a, b) ((a ge b) * a + (a lt b) * b)
define across(g, a, b) worse(abs(g - a), abs(g - b))
define across_body(g, a, b, w) worse(across(g, a, b), abs(g - w))

* SWEEP
* measure.compression plans each pass from the runs before it: small-signal
* and coarse powers, the top raised to 30 dBm while a limit is unreached, then
* 1 dB steps either side of each figure. Two or three passes resolve a
* smooth sweep, and the post script fails on a figure that is left between
* runs more than 1 dB apart.
foreach pass 1 2 3 4 5
  shell PYTHONPATH=$ROOT python3 -m measure.compression --plan plan_{$pass}.sp .
  source plan_{$pass}.sp
  foreach pin $sweep
    alterparam pin_dbm=$pin
    reset
    * A 4 ps step, 25 points a period, gave the figures of a 2 ps step within
    * 0.02 dB at tt and slow_hot on the extracted isolated core, where 2 ps ran
    * near a third of the limit; 2 ps had given those of 1 ps within 0.02 dB.
    * 20 ns: a body pumped through its drive's feed settles within 20 mV in 20 ns
    * at slow_hot; measure.compression fails a shorter run and prints the drift
    * of the runs that set the figures over their last 5 ns.
    tran 1p 20n 0 4p
    wrdata compression_{$pin}.txt v(ant)
    if $offsets_read eq 0
      source feed_levels.sp
      shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
      source well_offsets.sp
      print body_offset_mv deep_nwell_offset_mv tap_offset_mv
      set offsets_read = 1
    end
    let oxide = across_body(v(xdut.$inner[1]), v(xdut.tx_node), v(xdut.ant_node), v(xdut.$bodies[1]))
    let oxide = worse(oxide, across_body(v(xdut.$inner[2]), v(xdut.ant_node), v(xdut.rx_node), v(xdut.$bodies[2])))
    let oxide = worse(oxide, across_body(v(xdut.$inner[3]), v(xdut.tx_node), v(xdut.$inner[8]), v(xdut.$bodies[3])))
    let oxide = worse(oxide, across_body(v(xdut.$inner[4]), v(xdut.rx_node), v(xdut.$inner[9]), v(xdut.$bodies[4])))
    let oxide = worse(oxide, across_body(v(xdut.$inner[5]), v(xdut.ant_node), v(xdut.$inner[10]), v(xdut.$bodies[5])))
    let oxide = worse(oxide, across(v(xdut.$inner[6]), v(xdut.tx_node), v(xdut.$inner[11])))
    let oxide = worse(oxide, across(v(xdut.$inner[7]), v(xdut.rx_node), v(xdut.$inner[12])))
    wrdata stress_{$pin}.txt oxide $columns
  end
end
.endc
.end
