idle_current: quiescent current of the whole switch in isolate with the clock stopped

.include spice/tr_switch.spice
.include build/sequencer/sequencer.spice
.include build/stdcells.spice

* The switch is measured in its idle state after reset: reset released,
* mode pins at isolate, clock stopped low after the mode is made. The
* current is averaged from a transient well after the bias has settled,
* because a failed operating point would leave the latches undefined.
.param release=21u
.param cycles=20
.param edge=100p
.param stop=40u
.csparam stop={stop}
.csparam vdd_final={vdd}

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_logic vdd_logic 0 pwl(0 0 1u {vdd_logic})
lgnd vss 0 50p
* The return inductance alone leaves vss undamped, and the clock edges
* then stop the transient with a timestep too small at slow_cold.
rgnd vss 0 100
* The shunt returns' own ground, vss_rf, has a return of its own, as vss.
lgnd_rf vss_rf 0 50p
rgnd_rf vss_rf 0 100

* BENCH DRIVERS
* The input drivers have their own supply, so their current is not counted.
vdrive drive 0 pwl(0 0 1u {vdd_logic})
vrst rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd_logic})
rrst rst_src rst_in 50
xrst rst_n rst_in drive 0 sg13g2_buf_2
vclk clk_src 0 pulse(0 {vdd_logic} {release+2.5n} {edge} {edge} {2.5n-edge} 5n {cycles})
rclk clk_src clk_in 50
xclk clk clk_in drive 0 sg13g2_buf_4
vmode mode_src 0 0
rmode mode_src mode_in 50
xm1 mode_1 mode_in drive 0 sg13g2_buf_2
xm0 mode_0 mode_in drive 0 sg13g2_buf_2

* SEQUENCER AND SWITCH
xseq clk rst_n mode_1 mode_0 en_tx_series en_rx_series en_tx_shunt en_rx_shunt
+ en_ant_shunt en_loop_tx en_loop_rx busy vdd_logic vss sequencer
cbusy busy vss 5f
xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss vss_rf tr_switch
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

* FEED LEVELS
* The transient starts from an operating point with every supply at 0, so
* every body, deep n-well and the tap starts at 0; where they end, in
* isolate, is checked after the run.
.include build/feeds/unpowered.spice

.control
set num_threads=1
option method=gear
save i(vdd) i(vdd_logic)
save v(xdut.gate_tx_series) v(xdut.gate_rx_series) v(xdut.gate_tx_shunt) v(xdut.gate_rx_shunt)
save v(xdut.gate_ant_shunt) v(xdut.gate_loop_tx) v(xdut.gate_loop_rx)
* every body and deep n-well beside its feed in isolate at the end of the run
shell PYTHONPATH=$ROOT python3 -m measure.feeds levels isolate --point last --script feed_levels.sp --saves feed_saves.sp
source feed_saves.sp
tran 1n $&stop 0 20n
linearize
let finished = vecmax(time) ge 0.999*$&stop

* Isolate holds the TX and RX shunts on and every other gate off. Every
* figure starts from a failing value, so a missing vector fails the run.
let total_ua = 1e6
let window = time ge 0.8*$&stop
let on = $&vdd_final
foreach gate tx_shunt rx_shunt
  let level = 0
  let level = vecmin(v(xdut.gate_{$gate})*window + 10*(1 - window))
  if level lt on
    let on = level
  end
end
let off = 0
foreach gate tx_series rx_series ant_shunt loop_tx loop_rx
  let level = $&vdd_final
  let level = vecmax(v(xdut.gate_{$gate})*window - 10*(1 - window))
  if level gt off
    let off = level
  end
end
let isolate = finished*(on gt 0.9*$&vdd_final)*(off lt 0.1*$&vdd_final)
if isolate
  let supply = mean((i(vdd) + i(vdd_logic))*window)/mean(window)
  let total_ua = -1e6*supply
else
  echo "idle state is not isolate"
end
echo "total_ua = $&total_ua"

* BODY AND DEEP N-WELL OFFSETS
* At the end of the run, in isolate, 19 us after the release of reset; a
* run that did not reach isolate has printed no current above.
source feed_levels.sp
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv tap_offset_mv
.endc
.end
