# angle-throw

angle-throw is a single-pole double-throw transmit/receive switch for 9 to 11 GHz on IHP SG13G2, delivered
as hard IP for a wearable radar chip. One antenna (ANT) serves a pulsed transmitter (TX) and a low-noise
receiver (RX). A loopback path runs the transmitter into the receiver at about -20 dB, so that production
test needs no antenna fixture.

The core is a series-shunt switch of sg13_hv nMOS devices whose RF nodes sit at half the 3.3 V supply.
Every shunt returns to ground through a MIM capacitor, so large swings neither forward-bias a junction nor
turn an off device on, and no negative supply is needed. A break-before-make sequencer on the 1.2 V logic
supply drives the seven gates through level shifters, and swaps transmit and receive with equal gate widths
so that the bias node keeps no net charge.

```
 TX o--[port_match]--tx_node--[series TX]--ant_node--[series RX]--rx_node--[port_match]--o RX
                        |   \                 |                  /   |
                  [shunt TX] +--[loop TX]--[rppd pi]--[loop RX]--+ [shunt RX]
                        |                     |                      |
                      cmim              [shunt ANT]                cmim
                                              |
                                            cmim     ANT o--[port_match_ant]--ant_node
 bias_divider (rhigh, cmim bypass, start-up follower) --rhigh chokes--> every RF node and shunt return
 sequencer (200 MHz, 1.2 V) --> 7 x level_shifter (1.2 V to 3.3 V) --rppd--> 7 gates
```

The drawn core (rf_core) holds the switch devices, the loopback path, the bias divider, the gate and bias
resistors and the return and bypass capacitors. The port matches, with their Q = 10 inductors and their
DC blocks, and the level shifters stay outside it.

## Ports

| Port | Direction | Description |
|---|---|---|
| tx, ant, rx | RF | 50 ohm ports, DC blocked inside the IP |
| clk | in | 200 MHz sequencer clock, 1.2 V |
| rst_n | in | asynchronous reset, active low; hold low 20 us after both supplies are valid |
| mode[1:0] | in | 00 isolate, 01 transmit, 10 receive, 11 loopback; asynchronous to clk |
| busy | out | high from a mode change to the make edge |
| vdd | supply | 3.3 V +-10% |
| vdd_logic | supply | 1.2 V +-10% |
| vss | supply | ground |

## Results

Every figure below comes from the sign-off run `signoff run signoff/tr_switch.toml` made on 2026-12-23
in the work tree whose sources are those of commit 96b2d91 (read from
`build/signoff/tr_switch/spec/values.csv` and the runs' logs). The sign-off run of .ci/run on a fresh clone of commit 5223117, whose sequence bench ends its run at 410 ns, gave the same values.csv. The RF core is simulated from its
extracted layout, capacitance only, with every switch device finger by finger: copies of one finger
with the junction areas that the extraction gives it, as the kit's own layout extraction sees a drawn
device. The level shifters, port matches and sequencer are simulated from their schematics and
netlists, with estimated loads for the routes outside the core. Corners are tt (3.3 V, 1.2 V, 27 C),
slow_cold and slow_hot (ss, 2.97 V, 1.08 V, -20 and 85 C, passives wcs) and fast_hot (ff, 3.63 V,
1.32 V, 85 C, passives bcs). The small-signal figures hold for a return inductance from the IP's vss to
the chip ground of 1 pH and 50 pH (each cell gives 1 pH / 50 pH), and the loopback figures for ANT at
50 ohm and open. A figure in bold misses its limit. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), has the curves and the conditions.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Insertion loss ANT-TX, transmit, 9 to 11 GHz (dB) | <= 3.0 | **4.71 / 4.57** | **5.12 / 4.65** | **5.78 / 5.45** | **4.51 / 4.79** |
| Insertion loss ANT-RX, receive, 9 to 11 GHz (dB) | <= 3.0 | **4.71 / 4.57** | **5.12 / 4.65** | **5.78 / 5.45** | **4.51 / 4.79** |
| Isolation TX-RX, transmit, 10 GHz (dB) | >= 25 | 36.7 / 30.2 | 35.9 / 28.5 | 33.9 / 28.1 | 37.1 / 31.4 |
| Return loss ANT, transmit and receive (dB) | >= 10 | 14.5 / 13.2 | 14.4 / 14.9 | 12.7 / 12.7 | 12.6 / 11.0 |
| Return loss TX in transmit, RX in receive (dB) | >= 10 | 13.5 / 12.8 | 13.2 / 13.7 | 11.2 / 11.7 | 12.3 / 11.0 |
| Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB) | -24 to -16 | **-24.0** / -17.2 | **-24.7** / -17.3 | **-27.1** / -17.7 | -23.6 / -17.2 |
| Loopback gain TX-RX, 10 GHz, ANT open (dB) | -24 to -16 | -23.7 / -17.3 | **-24.4** / -17.4 | **-26.4** / -17.8 | -23.3 / -17.2 |
| Input P1dB at TX, transmit, 10 GHz (dBm) | >= 15 | 21.0 | 17.2 | 16.9 | 23.5 |
| Settling to 0.1 dB, transmit to receive (ns) | <= 20 | 9.8 | 12.7 | **no value** | 8.5 |
| Settling to 0.1 dB, receive to transmit (ns) | <= 20 | 9.0 | 10.9 | **no value** | 8.0 |
| Modes that do their job (of 4) | >= 4 | **2** | **2** | **no value** | **2** |
| Gates at reset level after power-up (of 7) | >= 7 | 7 | 7 | 7 | 7 |
| Bias at the reset release, share of final (%) | printed | 99.7 | 98.9 | 99.3 | 99.98 |
| Model against transistors, loss ANT-TX at 10 GHz (dB) | <= 0.3 | 0.021 | 0.026 | 0.027 | 0.017 |

The loss row is missed by 1.5 to 2.8 dB. The core has not been re-sized for the finger form yet: only
its port matches were tuned again. Before this run the figures were taken with the fingers of each
device merged into one instance, which the kit's model treats as a device whose junctions sit behind
about 2 kohm. That form is the kit's pre-layout estimate only: it gave 3.75 / 3.75 dB at tt and 4.49 /
4.40 dB at slow_hot on the same core with the earlier matches (design notes, Device form). The
redesign on the kit's isolated p-well, with floating bodies and wider fingers, comes next. The loss
floor that the design review analysed for that form lies above the 3.0 dB limit at slow_hot, set
together by the on-resistance at a gate drive of half the supply and the Q = 10 inductors; a gate drive
above vdd would lift it, which this specification does not include.

At slow_hot the sequence bench gives no settle value: the receive loss levels off 0.10 dB above its
settled reference within its 64 ns window (design notes, Switching in the finger form), so the
settling and mode rows there stand open. In the sequence bench transmit and receive are not counted
as doing their job because their loss is over 3.0 dB; isolate and loopback are.

Quiescent current from both supplies at tt with the clock stopped is 16.6 uA (limit 50 uA). Over 10
mismatch samples at tt the loopback gain lies between -24.19 and -17.20 dB over both returns and ANT
loads (sample 5 misses at 1 pH with ANT at 50 ohm), and every sample of the powerup bench holds all
seven gates at their reset level with bias at 99.47% of its final value or more at the release. At
slow_cold (a run outside the sign-off, design notes, Power-up) 7 of 10 samples hold all gates with bias
at 98.3% or more, and the operating point of the other three does not converge, which the bench now
rejects. The stretch insertion loss of 2.2 dB and the stretch P1dB of 17 dBm (16.9 dBm at slow_hot) are
missed. The sequencer's self-checking bench around the behavioural model fails none of its checks, its
reset test leaves no unknown output, and the sequencer through the stock OpenROAD flow has 1.088 ns of
setup and 0.143 ns of hold slack at the slow and fast corners with a 5% derate, with no router or
antenna violation. The three planted faults of this configuration (a level-shifter pull-up wired as a
diode, the ANT match's shunt entered at 81.5 um for 18.5 um, a break that masks with the old mode) are
each caught by the row named for them.

The drawn core is 671 by 269 um (180,687 um2), and one switch device drawn on the kit's isolated p-well
(`signoff/iso_switch.toml`, 655 um2 with its rings) is the first step of the redesign. Both pass the
kit's DRC deck and match their schematics in LVS, and the ANT node trunks left apart in the layout are
caught by LVS (`signoff run signoff/rf_core.toml`, `signoff run signoff/iso_switch.toml`, in CI). The
misses stand in `signoff/pending`, and the attempts at each are in `doc/design_notes.rst`.

Other figures printed by the same run:

- The rated maximum input power is 16.9 dBm, set at slow_hot by P1dB. A switch device's oxide first
  reaches 3.3 V at 18.3, 18.1, 17.6 and 18.2 dBm, and an RF node or return is first forward-biased by
  0.5 V at 22.1, 21.3, 21.1 and 22.9 dBm at tt, slow_cold, slow_hot and fast_hot. These come from 3 ns
  runs, which leave out the slow self-bias of the DC blocks.
- The loss error 20 ns after the switch from loopback to transmit is 0.05, 0.07 and 0.05 dB at tt,
  slow_cold and fast_hot (no value at slow_hot). No row holds it.
- The worst gate-oxide voltage of any HV device is 3.63 V at fast_hot in the powerup bench and 3.70 V
  during switching in the sequence bench, on the level-shifter devices, which carry the full supply.
  This is above the 3.3 V of the process specification and is an open reliability item, which a stacked
  driver would close.
- The return sweep of the design notes was made on the merged-finger form and has not been repeated on
  the finger form; there loss, isolation and loopback missed their rows from 100 pH of return on, so the
  IP needs a return of 50 pH or less to the chip ground.
- The mode-pin to make-edge latency is at most 6 clocks (30 ns); settling is counted from the make edge.
  The sequence bench's cosimulation adds 1 ns to every sequencer output, which the chip does not have.
- The sequence bench runs the synthesised sequencer as a gate-level netlist in Icarus through d_cosim,
  behind kit buffer cells, because on the kit's transistor cells one corner would take about half an
  hour. The powerup and idle_current benches run it on the kit's transistor cells.

## Getting started

The project needs ngspice 45, xschem, Magic, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
(`FLOW_HOME`, default `/opt/orfs/flow`), Python 3 with NumPy, the IHP SG13G2 PDK under
`PDK_ROOT` (default `/opt/pdk`) and the `signoff` command, which judges every figure against the
specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until then the open items
stand in `signoff/pending`. The tests run in a virtual environment, build/venv, which `make test` makes with the system's own packages visible and fills from PyPI with pytest (and NumPy or KLayout's Python module where the system lacks them), because a Debian system Python refuses pip. On such a system the venv module comes from the package python3-venv, which `.ci/run` installs when it is missing.

On a fresh machine these two commands do all the set-up:

```
make typical    # netlists, synthesis, layout and extraction, then every bench at the typical corner
make test       # measurement, netlist and model tests (pytest), the sequencer's reset test and its bench (Icarus), the well-area check
```

`make typical` takes about six minutes on 8 cores after the build, most of it the sequence bench. It
runs four benches at a time, prints a line when each bench starts and when it finishes, with the figures
that it printed, and then the table of every row at tt, which it also leaves in `build/typical/table.md`
and `values.csv`. A row that misses its limit is printed in capitals (MISSED) and does not fail the
command, since several rows are still open (`signoff/pending`). The command fails only when a bench
cannot run or gives a row no value (NOT MEASURED), and then prints the failure from that bench's log in
`build/typical`.

`make signoff` runs the whole sign-off of the switch over the four corners and the mismatch samples, and
`make layout-check` that of the drawn core (DRC, LVS and loss on the extraction); CI runs both
(`.ci/run`). Records that CI does not run are make targets whose results stand in the design notes:
`make sequence-fine` repeats the sequence bench at a 2 ps step, `make return-sweep` runs loss, isolation
and loopback from 1 to 200 pH of return, and `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature, process and passive ranges (records/crossings.toml).
`make iso-switch-check` signs off the single isolated switch device (signoff/iso_switch.toml), and
`make iso-switch-records` runs its two-port at tt and slow_hot on its schematic and its extraction.
`make model-frame` runs a radar frame through the behavioural model and `make model-compression` its
compression curve. `make flow` runs the sequencer alone through the stock OpenROAD flow (the
sequencer_flow bench of the sign-off). `make layout-png` draws doc/rf_core_layout.png, and `make
datasheet-plots RUN="..."` the datasheet's plots from the run folders that `make signoff` leaves.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: switch_core, bias_divider, loopback, level_shifter, port_match, port_match_ant, and iso_switch (one switch device on the isolated p-well) |
| spice/ | rf_core, the estimated loads of the routes outside it, the tr_switch top level, and iso_switch_wells (the isolbox above iso_switch) |
| layout/ | the Magic scripts of rf_core and iso_switch, the GDS layer fix, the finger merge of the extraction, the well-area check, the core's picture |
| rtl/, tb/ | the sequencer, its reset test and its self-checking bench around the behavioural model |
| model/ | the real-number behavioural model, its command bench (block simulations, then the model in Icarus) and its records |
| flow/ | the stock OpenROAD flow of the sequencer and the reading of its slack and violations |
| benches/ | ngspice testbenches, one for each group of rows |
| measure/ | tone fits, settling and compression measurements used by the benches |
| scripts/ | the supply rewrite of the synthesised netlist, the sequencer bench's driver, the datasheet's plots |
| doc/ | the datasheet, the design notes, the design review, the plots |
| signoff/ | the sign-off configurations of the switch and the drawn core, the locked limits, the pending list |
| records/ | the crossing corners of `make crossings` |
| tests/ | measurement and netlist tests, their cases, and the planted faults (tests/faults/) |
| doc/ | design review, design notes, layout picture |
