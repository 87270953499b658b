iso_switch_stress: junctions of one isolated device under the switch's swings at 10 GHz

.include spice/iso_switch_wells.spice

* The corner gives the swings, from the compression bench at 15 and 20 dBm
* available at TX: the fundamentals of tx_node and ant_node against vss in V
* peak (tx_15, ant_15, tx_20, ant_20), and the lag of ant_node behind tx_node
* in degrees (lag_15, lag_20).
.param mid = {vdd / 2}
* 20 kohm of rhigh at tt, 0.5 um wide, for the gate and the fixed feeds
.param fixed_l = 6.08u

* ROLES
* Each node is driven through 5 ohm around mid-rail, and the bench reads the
* swing that it reaches.
* Off shunt: gate through 20 kohm at 0 V, drain on an RF node, source on a
* return cmim fed from mid-rail through a choke, as a shunt return of the
* core. The core's returns carry 14700 um2 of cmim for 535 um of shunt: 36 by
* 36 um for these 48 um. The return stays within 6 mV of vss in the switch.
.subckt off_shunt drain source body deep_nwell vdd mid vss amplitude=1
vdrive drive mid dc 0 sin(0 {amplitude} 10e9)
rdrive drive drain 5
xdevice drain gate source body deep_nwell vss iso_switch_wells
xgate vss gate vss rhigh w=0.5e-6 l={fixed_l} m=1 b=0
xreturn source vss cap_cmim w=36e-6 l=36e-6 m=1
xchoke mid source vss rhigh w=0.5e-6 l=1.11e-6 m=1 b=0
.ends off_shunt

* On series: gate through 20 kohm at vdd, carrying the RF current between
* tx_node and ant_node, the source lagging the drain by lag degrees.
.subckt on_series drain source body deep_nwell vdd mid vss amplitude=1 source_amplitude=1 lag=0
vdrive drive mid dc 0 sin(0 {amplitude} 10e9)
rdrive drive drain 5
vsource_drive source_drive mid dc 0 sin(0 {source_amplitude} 10e9 0 0 {-lag})
rsource_drive source_drive source 5
xdevice drain gate source body deep_nwell vss iso_switch_wells
xgate vdd gate vss rhigh w=0.5e-6 l={fixed_l} m=1 b=0
.ends on_series

* FEEDS
* Fixed: body from mid-rail and deep n-well from vdd, 20 kohm each.
.subckt fixed_feed body deep_nwell vdd mid vss
xbody_feed mid body vss rhigh w=0.5e-6 l={fixed_l} m=1 b=0
xwell_feed vdd deep_nwell vss rhigh w=0.5e-6 l={fixed_l} m=1 b=0
.ends fixed_feed

* Switched: the body drive from a body tap of its own, its inputs held at the
* rails as the level shifter's outputs stand between edges.
.subckt switched_feed body deep_nwell on off vdd vss
xtap vdd level vss body_tap
xdrive on off level body deep_nwell vdd vss body_drive
.nodeset v(level)={vdd / 2}
.ends switched_feed

* FIXTURES
* Every body and deep n-well starts at its feed level.
.subckt off_fixed vdd mid vss amplitude=1
xrole drain source body deep_nwell vdd mid vss off_shunt amplitude={amplitude}
xfeed body deep_nwell vdd mid vss fixed_feed
.nodeset v(body)={vdd / 2} v(deep_nwell)={vdd}
.ends off_fixed

.subckt off_switched vdd mid vss amplitude=1
xrole drain source body deep_nwell vdd mid vss off_shunt amplitude={amplitude}
xfeed body deep_nwell vss vdd vdd vss switched_feed
.nodeset v(body)=0 v(deep_nwell)={vdd}
.ends off_switched

.subckt on_fixed vdd mid vss amplitude=1 source_amplitude=1 lag=0
xrole drain source body deep_nwell vdd mid vss on_series amplitude={amplitude}
+ source_amplitude={source_amplitude} lag={lag}
xfeed body deep_nwell vdd mid vss fixed_feed
.nodeset v(body)={vdd / 2} v(deep_nwell)={vdd}
.ends on_fixed

.subckt on_switched vdd mid vss amplitude=1 source_amplitude=1 lag=0
xrole drain source body deep_nwell vdd mid vss on_series amplitude={amplitude}
+ source_amplitude={source_amplitude} lag={lag}
xfeed body deep_nwell vdd vss vdd vss switched_feed
.nodeset v(body)={vdd / 2} v(deep_nwell)={vdd}
.ends on_switched

* SUPPLIES
vdd vdd 0 {vdd}
vmid mid 0 {mid}
vss vss 0 0

* AT 15 AND 20 DBM
xoff_15_switched vdd mid vss off_switched amplitude={tx_15}
xoff_20_switched vdd mid vss off_switched amplitude={tx_20}
xon_15_switched vdd mid vss on_switched amplitude={tx_15} source_amplitude={ant_15} lag={lag_15}
xon_20_switched vdd mid vss on_switched amplitude={tx_20} source_amplitude={ant_20} lag={lag_20}
xoff_15_fixed vdd mid vss off_fixed amplitude={tx_15}
xoff_20_fixed vdd mid vss off_fixed amplitude={tx_20}
xon_15_fixed vdd mid vss on_fixed amplitude={tx_15} source_amplitude={ant_15} lag={lag_15}
xon_20_fixed vdd mid vss on_fixed amplitude={tx_20} source_amplitude={ant_20} lag={lag_20}

.control
set num_threads=1
option method=gear reltol=1e-4
set fixtures = ( xoff_15_switched xoff_20_switched xon_15_switched xon_20_switched
+ xoff_15_fixed xoff_20_fixed xon_15_fixed xon_20_fixed )
echo $fixtures > fixtures.txt

* OPERATING POINT
op
shell rm -f well_levels.txt
foreach fixture $fixtures
  let {$fixture}_body = v({$fixture}.body)
  let {$fixture}_deep_nwell = v({$fixture}.deep_nwell)
  let {$fixture}_deep_nwell_feed = v(vdd)
  print {$fixture}_body {$fixture}_deep_nwell {$fixture}_deep_nwell_feed >> well_levels.txt
end
* body feeds: vss for the switched off device, the tap for the switched on
* device, mid-rail for the fixed feed
foreach fixture xoff_15_switched xoff_20_switched
  let {$fixture}_body_feed = v(vss)
  print {$fixture}_body_feed >> well_levels.txt
end
foreach fixture xon_15_switched xon_20_switched
  let {$fixture}_body_feed = v({$fixture}.xfeed.level)
  print {$fixture}_body_feed >> well_levels.txt
end
foreach fixture xoff_15_fixed xoff_20_fixed xon_15_fixed xon_20_fixed
  let {$fixture}_body_feed = v(mid)
  print {$fixture}_body_feed >> well_levels.txt
end
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv

* LARGE SIGNAL
* A body fed through 20 kohm settles in tens of ns, but a pumped on body
* pulls its body tap down with a time constant of about 300 ns at tt, so the
* run lasts 2 us. It is kept from 1.898 us on, and the drift is taken between
* the last nanosecond and the one 100 ns before it. measure.junction_stress
* reads each fixture's drain, source, body and deep n-well in the order of
* fixtures.txt.
set columns = ( v(vss) )
foreach fixture $fixtures
  set columns = ( $columns v({$fixture}.drain) v({$fixture}.source) v({$fixture}.body) v({$fixture}.deep_nwell) )
end
save $columns
tran 1p 2u 1.898u 2p
wrdata stress.txt $columns
.endc
.end
