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

Every figure below comes from the sign-off runs `signoff run signoff/tr_switch.toml` and `signoff run
signoff/rf_core.toml` made on 2026-12-23 in the work tree whose sources are those of commit c9d191b
(read from `build/signoff/*/spec/values.csv` and the runs' logs). The RF core is simulated from its
extracted layout (capacitance only, with the fingers of each device merged back into one device, see
the design notes); the level shifters, port matches and sequencer from their schematics and netlists,
with estimated loads for the routes outside the core. Corners are tt (3.3 V, 1.2 V, 27 C), slow_cold and
slow_hot (ss, 2.97 V, 1.08 V, -20 and 85 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 85 C,
passives bcs). The small-signal figures hold for a return inductance from the IP's vss to the chip
ground of 1 pH and 50 pH (each cell gives 1 pH / 50 pH), and the loopback figures for ANT at 50 ohm and
open. A figure in bold misses its limit. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the
curves and the conditions.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Insertion loss ANT-TX, transmit, 9 to 11 GHz (dB) | <= 3.0 | **3.75 / 3.75** | **3.95 / 3.77** | **4.49 / 4.40** | **3.71 / 3.87** |
| Insertion loss ANT-RX, receive, 9 to 11 GHz (dB) | <= 3.0 | **3.75 / 3.75** | **3.95 / 3.77** | **4.49 / 4.40** | **3.71 / 3.87** |
| Isolation TX-RX, transmit, 10 GHz (dB) | >= 25 | 29.4 / 34.8 | 28.7 / 30.5 | 26.0 / 29.3 | 29.6 / 42.9 |
| Return loss ANT, transmit and receive (dB) | >= 10 | 14.5 / 12.4 | 15.0 / 13.5 | 13.3 / 12.2 | 13.3 / 11.2 |
| Return loss TX in transmit, RX in receive (dB) | >= 10 | 17.0 / 15.7 | 13.7 / 17.0 | 14.2 / 14.8 | 16.8 / 13.9 |
| Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB) | -24 to -16 | -23.7 / -18.2 | **-25.3** / -18.5 | **-31.4** / -19.8 | -22.9 / -18.1 |
| Loopback gain TX-RX, 10 GHz, ANT open (dB) | -24 to -16 | -21.8 / -17.9 | -22.4 / -17.9 | **-24.7** / -18.7 | -21.5 / -18.1 |
| Input P1dB at TX, transmit, 10 GHz (dBm) | >= 15 | 26.8 | 24.9 | 25.5 | 28.0 |
| Settling to 0.1 dB, transmit to receive (ns) | <= 20 | 9.5 | 12.2 | 17.5 | 8.3 |
| Settling to 0.1 dB, receive to transmit (ns) | <= 20 | 9.2 | 11.4 | 14.7 | 8.0 |
| Modes that do their job (of 4) | >= 4 | **2** | **2** | **2** | **2** |
| Gates at reset level after power-up (of 7) | >= 7 | 7 | 7 | 7 | 7 |
| Bias at the reset release, share of final (%) | printed | 99.7 | 98.9 | 99.3 | 99.98 |
| Model against transistors, loss ANT-TX at 10 GHz (dB) | <= 0.3 | 0.010 | 0.013 | 0.014 | 0.008 |

Quiescent current from both supplies at tt with the clock stopped is 16.6 uA (limit 50 uA). Over 10
mismatch samples at tt the loopback gain lies between -23.89 and -17.92 dB over both returns and ANT
loads, and every sample of the power-up bench holds all seven gates at their reset level with bias at
99.5% of its final value or more at the release. The drawn core is 671 by 269 um (180,687 um2), passes
the kit's DRC deck and matches its schematic in LVS. The stretch insertion loss of 2.2 dB is missed at
every corner and the stretch P1dB of 17 dBm is met. In the sequence bench transmit and receive are not
counted as doing their job because their loss is over 3.0 dB; isolate and loopback are. The sequencer's
self-checking bench around the behavioural model fails none of its 51,102 checks, its reset test leaves
no unknown output, and the sequencer through the stock OpenROAD flow has 1.088 ns of setup and 0.143 ns
of hold slack at the slow and fast corners with a 5% derate, with no router or antenna violation (97
cells). The four planted faults (a level-shifter pull-up wired as a diode, the ANT match's shunt entered
at 41 um for 14 um, the ANT node trunks left apart in the layout, a break that masks with the old mode)
are each caught by the row named for them.

The misses stand in `signoff/pending`, and the attempts at each are in `doc/design_notes.rst`. Before
the core was drawn the same switch met every row on the schematic with estimated wire loads except the
transmit mode at slow_hot in the sequence bench (loss 2.39 / 2.55 dB at tt and 2.90 / 2.98 dB at
slow_hot); the drawn wiring adds about 240 fF to tx_node and rx_node and 320 fF to ant_node, which the
Q = 10 inductors of the matches turn into about 1.4 dB of loss at slow_hot. The faster gate resistors and
chokes that the settle rows needed on the extracted core cost about 0.1 dB more.

Other figures printed by the same run:

- The rated maximum input power is set by junction forward bias, not by P1dB: an RF node or return is
  first forward-biased by 0.5 V at 19.5, 18.7, 18.2 and 20.2 dBm at tt, slow_cold, slow_hot and fast_hot,
  and a switch device's oxide first reaches 3.3 V at 20.2, 20.3, 19.9 and 19.6 dBm, so the rated
  maximum input power is 18.2 dBm. These come from 3 ns runs, which leave out the slow self-bias of the
  DC blocks.
- The loss error 20 ns after the switch from loopback to transmit is 0.05, 0.07, 0.10 and 0.04 dB at tt,
  slow_cold, slow_hot and fast_hot. No row holds it.
- The worst gate-oxide voltage of any HV device is 3.63 V at fast_hot in the powerup bench and 3.70 V
  during switching in the sequence bench, on the level-shifter devices, which carry the full supply.
  This is above the 3.3 V of the process specification and is an open reliability item, which a stacked
  driver would close.
- With a return inductance of 100 pH or more, loss, isolation and loopback all miss their rows (design
  notes, return sweep). The IP needs a return of 50 pH or less to the chip ground.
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
stand in `signoff/pending`. pytest is installed from PyPI by `make test` when it is missing.

On a fresh machine these two commands do all the set-up:

```
make typical    # netlists, synthesis, layout and extraction, then every bench at the typical corner
make test       # measurement, netlist and model tests (pytest), the sequencer's reset test and its bench (Icarus), the well-area check
```

`make typical` takes about eight minutes on 8 cores after the build, most of it the sequence bench. It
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
