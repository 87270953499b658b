powerup: supply ramps in both orders with reset held low

.include spice/tr_switch.spice
.include build/sequencer/sequencer.spice
.include build/stdcells.spice

* Copy a ramps vdd first and vdd_logic second, copy b the reverse. A gate
* is defined while it stays within tolerance of vss, well under the switch
* threshold, from the time its copy's vdd passes 10%. The run ends at the
* release of reset that the README states, hold after both supplies are
* valid, where bias and the RF nodes are read.
.param ramp=10u
.param first=1u
.param second=21u
.param hold=20u
.param stop={second+ramp+hold}
.param tolerance=0.3
.csparam stop={stop}
.csparam tolerance={tolerance}
.csparam vdd_final={vdd}

* SUPPLIES
* The dc values serve the operating point alone, which gives the final
* levels; the transient starts from the ramps at zero.
vdd_a vdd_a 0 dc {vdd} pwl(0 0 {first} 0 {first+ramp} {vdd})
vdd_logic_a vdd_logic_a 0 dc {vdd_logic} pwl(0 0 {second} 0 {second+ramp} {vdd_logic})
* Each return inductance is damped by 100 ohm, as in the idle bench. The
* shunt returns' own ground, vss_rf, has a return of its own, as vss.
lgnd_a vss_a 0 50p
rgnd_a vss_a 0 100
lgnd_rf_a vss_rf_a 0 50p
rgnd_rf_a vss_rf_a 0 100
vdd_b vdd_b 0 dc {vdd} pwl(0 0 {second} 0 {second+ramp} {vdd})
vdd_logic_b vdd_logic_b 0 dc {vdd_logic} pwl(0 0 {first} 0 {first+ramp} {vdd_logic})
lgnd_b vss_b 0 50p
rgnd_b vss_b 0 100
lgnd_rf_b vss_rf_b 0 50p
rgnd_rf_b vss_rf_b 0 100

* LOGIC INPUTS
* Reset, clock and mode pins are held low through kit buffers that
* share the logic supply of their copy.
vhold hold_src 0 0
rhold hold_src hold_in 50
xrst_a rst_n_a hold_in vdd_logic_a 0 sg13g2_buf_2
xclk_a clk_a hold_in vdd_logic_a 0 sg13g2_buf_4
xm1_a mode_1_a hold_in vdd_logic_a 0 sg13g2_buf_2
xm0_a mode_0_a hold_in vdd_logic_a 0 sg13g2_buf_2
xrst_b rst_n_b hold_in vdd_logic_b 0 sg13g2_buf_2
xclk_b clk_b hold_in vdd_logic_b 0 sg13g2_buf_4
xm1_b mode_1_b hold_in vdd_logic_b 0 sg13g2_buf_2
xm0_b mode_0_b hold_in vdd_logic_b 0 sg13g2_buf_2

* COPY A
xseq_a clk_a rst_n_a mode_1_a mode_0_a en_tx_series_a en_rx_series_a en_tx_shunt_a
+ en_rx_shunt_a en_ant_shunt_a en_loop_tx_a en_loop_rx_a busy_a vdd_logic_a vss_a sequencer
cbusy_a busy_a vss_a 5f
xdut_a tx_a ant_a rx_a en_tx_series_a en_rx_series_a en_tx_shunt_a en_rx_shunt_a
+ en_ant_shunt_a en_loop_tx_a en_loop_rx_a vdd_a vdd_logic_a vss_a vss_rf_a tr_switch
rtx_a tx_a 0 50
rant_a ant_a 0 50
rrx_a rx_a 0 50

* COPY B
xseq_b clk_b rst_n_b mode_1_b mode_0_b en_tx_series_b en_rx_series_b en_tx_shunt_b
+ en_rx_shunt_b en_ant_shunt_b en_loop_tx_b en_loop_rx_b busy_b vdd_logic_b vss_b sequencer
cbusy_b busy_b vss_b 5f
xdut_b tx_b ant_b rx_b en_tx_series_b en_rx_series_b en_tx_shunt_b en_rx_shunt_b
+ en_ant_shunt_b en_loop_tx_b en_loop_rx_b vdd_b vdd_logic_b vss_b vss_rf_b tr_switch
rtx_b tx_b 0 50
rant_b ant_b 0 50
rrx_b rx_b 0 50

* FEED LEVELS
* The operating point is taken with reset held, every gate off: each body at
* vss and each deep n-well at vdd, or the point can land on a false one
* (design review, finding 20).
.include build/feeds/reset_a.spice
.include build/feeds/reset_b.spice

.control
set num_threads=1

* Inner nets are named whole, so that the names of the extracted core can
* stand in for them.
* The core is xcore, its wells' level xwells beside it.
set inner = ( xcore.xswitch.g_tx_series xcore.xswitch.g_rx_series
+ xcore.xswitch.g_tx_shunt xcore.xswitch.g_rx_shunt xcore.xswitch.g_ant_shunt
+ xcore.xloop.g_loop_tx xcore.xloop.g_loop_rx xcore.xswitch.return_tx
+ xcore.xswitch.return_rx xcore.xswitch.return_ant xcore.xloop.inner_tx
+ xcore.xloop.inner_rx )
* Bias comes first in the list of levels, then the RF nodes and the shunt
* and loop returns.
set levels = ( xcore.bias tx_node ant_node rx_node xcore.xswitch.return_tx
+ xcore.xswitch.return_rx xcore.xswitch.return_ant xcore.xloop.inner_tx
+ xcore.xloop.inner_rx )
foreach copy a b
  save v(vdd_{$copy}) v(vss_{$copy})
  foreach node $levels
    save v(xdut_{$copy}.{$node})
  end
  foreach gate tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
    save v(xdut_{$copy}.gate_{$gate}) v(en_{$gate}_{$copy})
    save v(xdut_{$copy}.xls_{$gate}.in_b) v(xdut_{$copy}.xls_{$gate}.latch)
    save v(xdut_{$copy}.xls_{$gate}.latch_b) v(xdut_{$copy}.xls_{$gate}.stage_1)
    save v(xdut_{$copy}.xls_{$gate}.stage_2)
  end
  foreach node $inner
    save v(xdut_{$copy}.{$node})
  end
end

* every body and deep n-well of both copies, read at the operating point
shell PYTHONPATH=$ROOT python3 -m measure.feeds levels reset:a reset:b --script feed_levels.sp --saves feed_saves.sp
source feed_saves.sp

* FINAL LEVELS
* The operating point takes the supplies' dc values, with reset held. Bias
* and every node on it sit near mid-rail once settled, so a level outside 40
* to 60% of vdd is a failed operating point: ngspice then falls back to a
* transient operating point that holds every ramp at its time-zero 0 V and
* returns an unpowered circuit. At slow_cold each solver has failed on some
* mismatch sample (ngspice's own before the bias regulator, KLU with it), so
* a failed point is tried again on KLU, and a run whose second point fails
* too is failed.
let possible = 0
foreach attempt 1 2
  if possible eq 0
    if $attempt eq 1
      option sparse
    else
      option klu
    end
    op
    * every body and deep n-well of both copies beside its feed, in reset
    shell rm -f well_levels.txt
    source feed_levels.sp
    let final_a = vector(9)
    let final_b = vector(9)
    let index = 0
    foreach node $levels
      let final_a[index] = v(xdut_a.{$node})
      let final_b[index] = v(xdut_b.{$node})
      let index = index + 1
    end
    * A vector in the const plot outlives the change to the transient's plot.
    set final_plot = $curplot
    setplot const
    let final_a = {$final_plot}.final_a
    let final_b = {$final_plot}.final_b
    let possible = 1
    foreach copy a b
      let low = vecmin(final_{$copy})/$&vdd_final
      let high = vecmax(final_{$copy})/$&vdd_final
      if (low lt 0.4) or (high gt 0.6)
        let possible = 0
        if $attempt eq 2
          echo "Error: the final levels of copy $copy span $&low to $&high of vdd, outside 40 to 60%"
        end
      end
    end
  end
end

* BODY AND DEEP N-WELL OFFSETS
* Of the operating point that gave the final levels; measure.bodies sets the
* worst of each kind.
shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt --script well_offsets.sp
source well_offsets.sp
print body_offset_mv deep_nwell_offset_mv tap_offset_mv

* The re-sized leaves stopped slow_cold at 5 us with a timestep too small
* on vss; the tighter tolerance carries it through. At 3.63 V and -20 C
* the run still stopped at 24.3 us on vss, and at slow_cold whether it ran
* through hung on the step sequence. The tighter truncation error of
* trtol=1 carries both through at the 50 ns step. The operating points above
* keep the default tolerance, at which they converge more often. KLU takes
* the transient at slow_cold to about half the time of ngspice's own solver.
option method=gear reltol=1e-4 trtol=1 klu
tran 5n $&stop 0 50n
let finished = (vecmax(time) ge 0.999*$&stop)*possible

* GATES AGAINST RESET
* Each gate is checked from the time its copy's vdd passes 10%. A gate
* whose vector is missing keeps the failing start value.
let defined = 0
let gate_error = -1
foreach gate tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
  let worst = -1
  foreach copy a b
    let error = 1e3
    let window = v(vdd_{$copy}) ge 0.1*$&vdd_final
    let error = vecmax((v(xdut_{$copy}.gate_{$gate}) - v(vss_{$copy}))*window - 10*(1 - window))
    if error gt worst
      let worst = error
    end
  end
  if worst le $&tolerance
    let defined = defined + 1
  end
  if worst gt gate_error
    let gate_error = worst
  end
end
let defined = defined*finished

* GATE OXIDE
* Every hv device of the level shifters, the five core switches and the
* two loop switches, gate against drain and source, both copies, over the
* whole run.
let stress = 1e3*(1 - finished)
foreach copy a b
  let top = v(vdd_{$copy})
  let bottom = v(vss_{$copy})
  foreach gate tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
    let input = v(en_{$gate}_{$copy})
    let input_b = v(xdut_{$copy}.xls_{$gate}.in_b)
    let latch = v(xdut_{$copy}.xls_{$gate}.latch)
    let latch_b = v(xdut_{$copy}.xls_{$gate}.latch_b)
    let stage_1 = v(xdut_{$copy}.xls_{$gate}.stage_1)
    let stage_2 = v(xdut_{$copy}.xls_{$gate}.stage_2)
    let output = v(xdut_{$copy}.gate_{$gate})
    let pair_1 = abs(input - latch_b)
    let pair_2 = abs(input - bottom)
    let pair_3 = abs(input_b - latch)
    let pair_4 = abs(input_b - bottom)
    let pair_5 = abs(latch - latch_b)
    let pair_6 = abs(latch - top)
    let pair_7 = abs(latch_b - top)
    let pair_8 = abs(latch_b - bottom)
    let pair_9 = abs(latch_b - stage_1)
    let pair_10 = abs(stage_1 - stage_2)
    let pair_11 = abs(stage_1 - top)
    let pair_12 = abs(stage_1 - bottom)
    let pair_13 = abs(stage_2 - output)
    let pair_14 = abs(stage_2 - top)
    let pair_15 = abs(stage_2 - bottom)
    foreach pair pair_1 pair_2 pair_3 pair_4 pair_5 pair_6 pair_7 pair_8 pair_9 pair_10 pair_11 pair_12 pair_13 pair_14 pair_15
      let oxide = vecmax({$pair})
      if oxide gt stress
        let stress = oxide
      end
    end
  end
  let tx_node = v(xdut_{$copy}.tx_node)
  let ant_node = v(xdut_{$copy}.ant_node)
  let rx_node = v(xdut_{$copy}.rx_node)
  let return_tx = v(xdut_{$copy}.$inner[8])
  let return_rx = v(xdut_{$copy}.$inner[9])
  let return_ant = v(xdut_{$copy}.$inner[10])
  let g_tx_series = v(xdut_{$copy}.$inner[1])
  let g_rx_series = v(xdut_{$copy}.$inner[2])
  let g_tx_shunt = v(xdut_{$copy}.$inner[3])
  let g_rx_shunt = v(xdut_{$copy}.$inner[4])
  let g_ant_shunt = v(xdut_{$copy}.$inner[5])
  let g_loop_tx = v(xdut_{$copy}.$inner[6])
  let g_loop_rx = v(xdut_{$copy}.$inner[7])
  let inner_tx = v(xdut_{$copy}.$inner[11])
  let inner_rx = v(xdut_{$copy}.$inner[12])
  let pair_1 = abs(g_tx_series - tx_node)
  let pair_2 = abs(g_tx_series - ant_node)
  let pair_3 = abs(g_rx_series - rx_node)
  let pair_4 = abs(g_rx_series - ant_node)
  let pair_5 = abs(g_tx_shunt - tx_node)
  let pair_6 = abs(g_tx_shunt - return_tx)
  let pair_7 = abs(g_rx_shunt - rx_node)
  let pair_8 = abs(g_rx_shunt - return_rx)
  let pair_9 = abs(g_ant_shunt - ant_node)
  let pair_10 = abs(g_ant_shunt - return_ant)
  let pair_11 = abs(g_loop_tx - tx_node)
  let pair_12 = abs(g_loop_tx - inner_tx)
  let pair_13 = abs(g_loop_rx - rx_node)
  let pair_14 = abs(g_loop_rx - inner_rx)
  foreach pair pair_1 pair_2 pair_3 pair_4 pair_5 pair_6 pair_7 pair_8 pair_9 pair_10 pair_11 pair_12 pair_13 pair_14
    let oxide = vecmax({$pair})
    if oxide gt stress
      let stress = oxide
    end
  end
end

* LEVELS AT RELEASE
* The run ends at the release, so its last point is read, and each level
* is also given as a share of its final value. A run that stops early or
* has no final levels prints failing values.
let last = length(time) - 1
let bias_pct = 0
let node_pct = 0
let node_min = -1e3
let node_max = 1e3
if finished
  let bias_share = vector(2)
  let node_share = vector(16)
  let node_level = vector(16)
  let copy_index = 0
  let node_index = 0
  foreach copy a b
    let bias_share[copy_index] = 100*v(xdut_{$copy}.$levels[1])[last]/final_{$copy}[0]
    let index = 0
    foreach node $levels
      if index gt 0
        let node_level[node_index] = v(xdut_{$copy}.{$node})[last]
        let node_share[node_index] = 100*node_level[node_index]/final_{$copy}[index]
        let node_index = node_index + 1
      end
      let index = index + 1
    end
    let copy_index = copy_index + 1
  end
  let bias_pct = vecmin(bias_share)
  let node_pct = vecmin(node_share)
  let node_min = vecmin(node_level)
  let node_max = vecmax(node_level)
end
let bias_final = final_a[0]

let gate_error_mv = 1e3*gate_error
echo "gates_defined = $&defined"
echo "gate_error_mv = $&gate_error_mv"
echo "gate_stress_v = $&stress"
echo "bias_final_v = $&bias_final"
echo "bias_at_release_pct = $&bias_pct"
echo "rf_node_at_release_pct = $&node_pct"
echo "rf_node_min_at_release_v = $&node_min"
echo "rf_node_max_at_release_v = $&node_max"
.endc
.end
