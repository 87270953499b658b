body_drive: the isolated device's body across a gate edge, driven from a level shifter

.include spice/iso_switch_wells.spice

.param mid = {vdd / 2}
.param edge = 100p
.param on_edge = 20n
.param off_edge = 120n
.param stop = 220n
.csparam on_edge={on_edge}
.csparam off_edge={off_edge}
.csparam stop={stop}
.csparam half_supply={vdd / 2}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
vss vss 0 0
vtap_meter vdd tap_vdd 0
xtap tap_vdd level vss body_tap

* LOGIC EDGES
* A kit buffer on the logic supply turns the device on and off, as the
* sequencer does.
venable enable_source 0 pwl(0 0 {on_edge} 0 {on_edge + edge} {vdd_logic} {off_edge} {vdd_logic}
+ {off_edge + edge} 0)
renable enable_source enable_in 50
xbuffer enable enable_in vdd_logic vss sg13g2_buf_2
xshift enable gate_drive gate_drive_b vdd_logic vdd vss level_shifter

* DEVICE
* The drive's level and supply pass through meters, so that the tap's charge
* and the drive's own current are read apart from the level shifter's.
xgate gate_drive gate vss rppd w=1e-6 l=78e-6 m=1 b=0
xdevice drain gate source gate_drive gate_drive_b drive_level drive_vdd vss iso_switch_driven
vlevel_meter level drive_level 0
vvdd_meter vdd drive_vdd 0
vdrain drain 0 {mid}
vsource source 0 {mid}

* HELD STATES
* The same device with its drive held on and held off, for the current of
* each state.
xgate_on high gate_on vss rppd w=1e-6 l=78e-6 m=1 b=0
xdevice_on drain_on gate_on source_on high low on_level on_vdd vss iso_switch_driven
vhigh high 0 {vdd}
vlow low 0 0
von_level_meter level on_level 0
von_vdd_meter vdd on_vdd 0
xgate_off low gate_off vss rppd w=1e-6 l=78e-6 m=1 b=0
xdevice_off drain_off gate_off source_off low high off_level off_vdd vss iso_switch_driven
voff_level_meter level off_level 0
voff_vdd_meter vdd off_vdd 0
vdrain_on drain_on 0 {mid}
vsource_on source_on 0 {mid}
vdrain_off drain_off 0 {mid}
vsource_off source_off 0 {mid}

* FEED LEVELS
* At slow_hot an isolated device with rhigh feeds has a false operating point
* with its body far below vss and its deep n-well far above vdd, so every body
* and deep n-well starts at its feed level.
.nodeset v(xdevice_on.body)={mid}
.nodeset v(xdevice.body)=0 v(xdevice_off.body)=0
.nodeset v(xdevice.deep_nwell)={vdd} v(xdevice_on.deep_nwell)={vdd}
+ v(xdevice_off.deep_nwell)={vdd}
.nodeset v(level)={mid}

.control
set num_threads=1
option method=gear reltol=1e-4
op

* BODY AND DEEP N-WELL OFFSETS
* Every body beside its feed (the tap when the drive is on, vss when it is
* off) and every deep n-well beside vdd; measure.bodies writes back the worst
* of each kind as body_offset_mv and deep_nwell_offset_mv.
shell rm -f well_levels.txt
let device_body_feed = 0
let device_off_body_feed = 0
let device_on_body_feed = v(level)
foreach name device device_off device_on
  let {$name}_body = v(x{$name}.body)
  let {$name}_deep_nwell = v(x{$name}.deep_nwell)
  let {$name}_deep_nwell_feed = v(vdd)
  print {$name}_body {$name}_body_feed {$name}_deep_nwell {$name}_deep_nwell_feed >> well_levels.txt
end
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp

* current of each state, into the level and the well feed
let on_level_pa = 1e12 * i(von_level_meter)
let on_vdd_pa = 1e12 * i(von_vdd_meter)
let off_level_pa = 1e12 * i(voff_level_meter)
let off_vdd_pa = 1e12 * i(voff_vdd_meter)
let tap_ua = 1e6 * i(vtap_meter)
print body_offset_mv deep_nwell_offset_mv on_level_pa on_vdd_pa off_level_pa off_vdd_pa tap_ua

save v(gate) v(xdevice.body) v(level) i(vlevel_meter)
tran 20p $&stop 0 20p
linearize
let step = 20e-12
let body = v(xdevice.body)
let samples = length(time)
let on_half = time lt $&off_edge
let off_half = time ge $&off_edge

* gate edges at half the supply, one of each
let gate_high = v(gate) gt $&half_supply
let on_index = mean((1 - gate_high) * on_half) * samples
let off_index = mean(on_half) * samples + mean(gate_high * off_half) * samples
if (on_index ge mean(on_half) * samples - 1) | (off_index ge samples - 1) | (gate_high[0] ne 0)
  echo "gate edges not found"
else
  let tap_dc = v(level)[0]

  * body after each edge: short of the tap's first level after the on edge, above vss after the off edge
  foreach delay 5 10 20
    let after_on = on_index + $delay * 1e-9 / step
    let after_off = off_index + $delay * 1e-9 / step
    let body_after_on_{$delay}ns_mv = 1000 * (tap_dc - body[$&after_on])
    let body_after_off_{$delay}ns_mv = 1000 * body[$&after_off]
  end

  * charge drawn from the tap, each edge to the next
  let tap_charge_on_pc = 1e12 * step * mean(i(vlevel_meter) * on_half) * samples
  let tap_charge_off_pc = 1e12 * step * mean(i(vlevel_meter) * off_half) * samples
  let tap_droop_mv = 1000 * (tap_dc - vecmin(v(level)))

  print body_after_on_5ns_mv body_after_on_10ns_mv body_after_on_20ns_mv
  print body_after_off_5ns_mv body_after_off_10ns_mv body_after_off_20ns_mv
  print tap_charge_on_pc tap_charge_off_pc tap_droop_mv
end
.endc
.end
