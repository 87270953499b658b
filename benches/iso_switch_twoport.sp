iso_switch_twoport: one switch device at 10 GHz, body floated on its isolated p-well and tied to vss

.include spice/iso_switch_wells.spice

.param mid = {vdd / 2}
* 20 kohm of rhigh at tt, 0.5 um wide
.param feed_l = 6.08u

* One isolated device with its body fed from mid-rail and its deep n-well from
* vdd, each through 20 kohm of rhigh, so that both float at 10 GHz.
* At slow_hot the operating point otherwise lands at a false solution with the
* body at -2.8 V and the deep n-well at 7.3 V, so both start at their feed
* levels; body_offset_mv and deep_nwell_offset_mv catch it again.
.subckt fed_device drain gate source vdd mid vss
xdevice drain gate source body deep_nwell vss iso_switch_wells
xbody_feed mid body vss rhigh w=0.5e-6 l={feed_l} m=1 b=0
xwell_feed vdd deep_nwell vss rhigh w=0.5e-6 l={feed_l} m=1 b=0
.nodeset v(body)={vdd / 2} v(deep_nwell)={vdd}
.ends fed_device

* SUPPLIES
vdd vdd 0 {vdd}
vmid mid 0 {mid}
vss vss 0 0
von on 0 {vdd}

* ISOLATED
* on, drain driven; off, driven from each side in turn
xiso_on iso_on_d iso_on_g iso_on_s vdd mid vss fed_device
xiso_off_d iso_off_d_d iso_off_d_g iso_off_d_s vdd mid vss fed_device
xiso_off_s iso_off_s_d iso_off_s_g iso_off_s_s vdd mid vss fed_device

* PLAIN
* same fingers with the body at vss
xplain_on plain_on_d plain_on_g plain_on_s vss sg13_hv_nmos w=4u l=0.45u ng=1 m=12 as=0.86p ad=0.76p ps=5.10u pd=4.38u
xplain_off_d plain_off_d_d plain_off_d_g plain_off_d_s vss sg13_hv_nmos w=4u l=0.45u ng=1 m=12 as=0.86p ad=0.76p
+ ps=5.10u pd=4.38u
xplain_off_s plain_off_s_d plain_off_s_g plain_off_s_s vss sg13_hv_nmos w=4u l=0.45u ng=1 m=12 as=0.86p ad=0.76p
+ ps=5.10u pd=4.38u

* GATES AND TERMINALS
* Each gate sits behind 20 kohm, as behind the switch's gate resistors, and each
* drain and source at mid-rail, as the RF nodes are.
.subckt terminals drain gate source mid gate_level drive_drain=1 drive_source=0
rgate gate_level gate 20k
vdrain drain mid dc 0 ac {drive_drain}
vsource source mid dc 0 ac {drive_source}
.ends terminals
xt_iso_on iso_on_d iso_on_g iso_on_s mid on terminals
xt_iso_off_d iso_off_d_d iso_off_d_g iso_off_d_s mid vss terminals
xt_iso_off_s iso_off_s_d iso_off_s_g iso_off_s_s mid vss terminals drive_drain=0 drive_source=1
xt_plain_on plain_on_d plain_on_g plain_on_s mid on terminals
xt_plain_off_d plain_off_d_d plain_off_d_g plain_off_d_s mid vss terminals
xt_plain_off_s plain_off_s_d plain_off_s_g plain_off_s_s mid vss terminals drive_drain=0 drive_source=1

* FEED CHECK
vfeed feed 0 1
xfeed feed 0 vss rhigh w=0.5e-6 l={feed_l} m=1 b=0

.control
set num_threads=1
op
let feed_kohm = 1 / (-i(vfeed)) / 1000
print feed_kohm

* BODY AND DEEP N-WELL OFFSETS
* Every isolated device's body and deep n-well beside the level of its feed;
* measure.bodies writes back the worst of each kind as body_offset_mv and
* deep_nwell_offset_mv.
shell rm -f well_levels.txt
foreach device xiso_on xiso_off_d xiso_off_s
  let {$device}_body = v({$device}.body)
  let {$device}_body_feed = v(mid)
  let {$device}_deep_nwell = v({$device}.deep_nwell)
  let {$device}_deep_nwell_feed = v(vdd)
  print {$device}_body {$device}_body_feed {$device}_deep_nwell {$device}_deep_nwell_feed >> well_levels.txt
end
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv

ac lin 1 10e9 10e9
let omega = 2 * pi * 10e9
* Y parameters are the currents that flow into the device from each unit source.
let y_iso_on_21 = -i(v.xt_iso_on.vsource)
let iso_ron_ohm = real(-1 / y_iso_on_21)
let y11 = -i(v.xt_iso_off_d.vdrain)
let y21 = -i(v.xt_iso_off_d.vsource)
let y22 = -i(v.xt_iso_off_s.vsource)
let y12 = -i(v.xt_iso_off_s.vdrain)
let iso_c_across_ff = 1e15 * imag(-y21) / omega
let iso_c_drain_ff = 1e15 * imag(y11 + y12) / omega
let iso_c_source_ff = 1e15 * imag(y22 + y21) / omega
let iso_r_drain_kohm = 1e-3 / real(y11 + y12)

let y_plain_on_21 = -i(v.xt_plain_on.vsource)
let plain_ron_ohm = real(-1 / y_plain_on_21)
let y11 = -i(v.xt_plain_off_d.vdrain)
let y21 = -i(v.xt_plain_off_d.vsource)
let y22 = -i(v.xt_plain_off_s.vsource)
let y12 = -i(v.xt_plain_off_s.vdrain)
let plain_c_across_ff = 1e15 * imag(-y21) / omega
let plain_c_drain_ff = 1e15 * imag(y11 + y12) / omega
let plain_c_source_ff = 1e15 * imag(y22 + y21) / omega
let plain_r_drain_kohm = 1e-3 / real(y11 + y12)

print iso_ron_ohm iso_c_across_ff iso_c_drain_ff iso_c_source_ff iso_r_drain_kohm
print plain_ron_ohm plain_c_across_ff plain_c_drain_ff plain_c_source_ff plain_r_drain_kohm
.endc
.end
