compression: input 1 dB compression at TX in transmit, 10 GHz

.include spice/tr_switch.spice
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
lgnd vss 0 50p
rgnd vss 0 100

* MODE
xmode en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd_logic 0 mode_transmit

xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss tr_switch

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
set inner = ( xcore.xswitch.g_tx_series xcore.xswitch.g_rx_series xcore.xswitch.g_tx_shunt
+ xcore.xswitch.g_rx_shunt xcore.xswitch.g_ant_shunt xcore.xloop.g_loop_tx xcore.xloop.g_loop_rx
+ xcore.xswitch.return_tx xcore.xswitch.return_rx xcore.xswitch.return_ant xcore.xloop.inner_tx
+ xcore.xloop.inner_rx )
save v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node)
foreach node $inner
  save v(xdut.{$node})
end

* JUNCTIONS
* One pair a junction: its n side, an RF node, shunt return or loop inner
* node, then the body net on its p side, so that each is measured against its
* own body. A node on devices of different bodies takes one pair a body.
* Today's core has every body at vss. Inner nets come from the list above
* (8 to 12: the three shunt returns, the two loop inner nodes), since only a
* whole name there takes the extracted core's name.
set junctions = ( xdut.tx_node vss xdut.ant_node vss xdut.rx_node vss
+ xdut.$inner[8] vss xdut.$inner[9] vss xdut.$inner[10] vss xdut.$inner[11] vss xdut.$inner[12] vss )
echo $junctions > junctions.txt
set columns = ( )
foreach net $junctions
  save v($net)
  set columns = ( $columns v($net) )
end

* JUNCTION AND OXIDE
* Each stress file holds the largest voltage across the gate oxide of any
* switch, then the two nets of each junction in the order of the list, each at
* every time point; measure.compression takes the forward bias from them.
define worse(a, b) ((a ge b) * a + (a lt b) * b)
define across(g, a, b) worse(abs(g - a), abs(g - b))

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
    * A 2 ps step, 50 points a period, gave the figures of a 1 ps step within 0.02 dB.
    tran 1p 3n 0 2p
    wrdata compression_{$pin}.txt v(ant)
    let oxide = across(v(xdut.$inner[1]), v(xdut.tx_node), v(xdut.ant_node))
    let oxide = worse(oxide, across(v(xdut.$inner[2]), v(xdut.ant_node), v(xdut.rx_node)))
    let oxide = worse(oxide, across(v(xdut.$inner[3]), v(xdut.tx_node), v(xdut.$inner[8])))
    let oxide = worse(oxide, across(v(xdut.$inner[4]), v(xdut.rx_node), v(xdut.$inner[9])))
    let oxide = worse(oxide, across(v(xdut.$inner[5]), v(xdut.ant_node), v(xdut.$inner[10])))
    let oxide = worse(oxide, across(v(xdut.$inner[6]), v(xdut.tx_node), v(xdut.$inner[11])))
    let oxide = worse(oxide, across(v(xdut.$inner[7]), v(xdut.rx_node), v(xdut.$inner[12])))
    wrdata stress_{$pin}.txt oxide $columns
  end
end
.endc
.end
