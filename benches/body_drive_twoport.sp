body_drive_twoport: one isolated switch device at 10 GHz with its body drive, switched and held

.include spice/iso_switch_wells.spice

.param mid = {vdd / 2}
.param edge = 100p

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
vmid mid 0 {mid}
vss vss 0 0
xtap vdd level vss body_tap

* LOGIC LEVELS
* Kit buffers on the logic supply set each level shifter, as the sequencer does.
vhigh high_source 0 {vdd_logic}
rhigh_source high_source high_in 50
xhigh_buffer high high_in vdd_logic vss sg13g2_buf_2
vlow low_source 0 0
rlow_source low_source low_in 50
xlow_buffer low low_in vdd_logic vss sg13g2_buf_2
xshift_high high gate_high gate_high_b vdd_logic vdd vss level_shifter
xshift_low low gate_low gate_low_b vdd_logic vdd vss level_shifter

* DEVICES
* Each scheme in three states: on with the drain driven, off driven from each
* side in turn. The switched drive follows the gate; the held ones keep their
* drive in one state whatever the gate does, through the same feed.
.subckt driven drain gate source level vdd vss gate_level drive_on drive_off
+ drive_drain=1 drive_source=0
xgate gate_level gate vss rppd w=1e-6 l=78e-6 m=1 b=0
xdevice drain gate source drive_on drive_off level vdd vss iso_switch_driven
vdrain drain mid_level dc 0 ac {drive_drain}
vsource source mid_level dc 0 ac {drive_source}
vmid mid_level 0 {vdd / 2}
.ends driven

* rppd of 20 kohm (18 kohm at tt per 70 um), as behind the switch's gate resistors
xswitched_on d1 g1 s1 level vdd vss gate_high gate_high gate_high_b driven
xswitched_off_d d2 g2 s2 level vdd vss gate_low gate_low gate_low_b driven
xswitched_off_s d3 g3 s3 level vdd vss gate_low gate_low gate_low_b driven drive_drain=0 drive_source=1
xmid_on d4 g4 s4 level vdd vss gate_high gate_high gate_high_b driven
xmid_off_d d5 g5 s5 level vdd vss gate_low gate_high gate_high_b driven
xmid_off_s d6 g6 s6 level vdd vss gate_low gate_high gate_high_b driven drive_drain=0 drive_source=1
xvss_on d7 g7 s7 level vdd vss gate_high gate_low gate_low_b driven
xvss_off_d d8 g8 s8 level vdd vss gate_low gate_low gate_low_b driven
xvss_off_s d9 g9 s9 level vdd vss gate_low gate_low gate_low_b driven drive_drain=0 drive_source=1

* FEED LEVELS
* At slow_hot an isolated device with rhigh feeds has a false operating point
* with its body far below vss and its deep n-well far above vdd, so every body
* and deep n-well starts at its feed level.
.nodeset v(xswitched_on.xdevice.body)={mid} v(xmid_on.xdevice.body)={mid} v(xmid_off_d.xdevice.body)={mid}
+ v(xmid_off_s.xdevice.body)={mid}
.nodeset v(xswitched_off_d.xdevice.body)=0 v(xswitched_off_s.xdevice.body)=0 v(xvss_on.xdevice.body)=0
+ v(xvss_off_d.xdevice.body)=0 v(xvss_off_s.xdevice.body)=0
.nodeset v(xswitched_on.xdevice.deep_nwell)={vdd} v(xswitched_off_d.xdevice.deep_nwell)={vdd}
+ v(xswitched_off_s.xdevice.deep_nwell)={vdd} v(xmid_on.xdevice.deep_nwell)={vdd}
+ v(xmid_off_d.xdevice.deep_nwell)={vdd} v(xmid_off_s.xdevice.deep_nwell)={vdd}
+ v(xvss_on.xdevice.deep_nwell)={vdd} v(xvss_off_d.xdevice.deep_nwell)={vdd}
+ v(xvss_off_s.xdevice.deep_nwell)={vdd}
.nodeset v(level)={mid}

.control
set num_threads=1
op

* BODY AND DEEP N-WELL OFFSETS
* Every body beside its feed (the tap when the drive is on, vss when it is
* off) and every deep n-well beside vdd; measure.bodies writes back the worst
* of each kind as body_offset_mv and deep_nwell_offset_mv.
shell rm -f well_levels.txt
foreach name switched_off_d switched_off_s vss_on vss_off_d vss_off_s
  let {$name}_body_feed = 0
end
foreach name switched_on mid_on mid_off_d mid_off_s
  let {$name}_body_feed = v(level)
end
foreach name switched_on switched_off_d switched_off_s mid_on mid_off_d mid_off_s vss_on vss_off_d vss_off_s
  let {$name}_body = v(x{$name}.xdevice.body)
  let {$name}_deep_nwell = v(x{$name}.xdevice.deep_nwell)
  let {$name}_deep_nwell_feed = v(vdd)
  print {$name}_body {$name}_body_feed {$name}_deep_nwell {$name}_deep_nwell_feed >> well_levels.txt
end
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
let tap_level_v = v(level)
print body_offset_mv deep_nwell_offset_mv tap_level_v

ac lin 1 10e9 10e9
let omega = 2 * pi * 10e9
* Y parameters are the currents that flow into the device from each unit source.
foreach scheme switched mid vss
  let y21 = -i(v.x{$scheme}_on.vsource)
  let {$scheme}_ron_ohm = real(-1 / y21)
  let y11 = -i(v.x{$scheme}_off_d.vdrain)
  let y21 = -i(v.x{$scheme}_off_d.vsource)
  let y22 = -i(v.x{$scheme}_off_s.vsource)
  let y12 = -i(v.x{$scheme}_off_s.vdrain)
  let {$scheme}_c_across_ff = 1e15 * imag(-y21) / omega
  let {$scheme}_c_drain_ff = 1e15 * imag(y11 + y12) / omega
  let {$scheme}_c_source_ff = 1e15 * imag(y22 + y21) / omega
  let {$scheme}_r_drain_kohm = 1e-3 / real(y11 + y12)
end
print switched_ron_ohm switched_c_across_ff switched_c_drain_ff switched_c_source_ff switched_r_drain_kohm
print mid_ron_ohm mid_c_across_ff mid_c_drain_ff mid_c_source_ff mid_r_drain_kohm
print vss_ron_ohm vss_c_across_ff vss_c_drain_ff vss_c_source_ff vss_r_drain_kohm
.endc
.end
