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
 bias_divider (rhigh, cmim bypass, start-up follower, regulator) --rhigh chokes--> every RF node and return
 shunt returns' cmim --> vss_rf;  each switch device in its isolated p-well, body_drive and body_tap beside it
 sequencer (200 MHz, 1.2 V) --> 7 x level_shifter (1.2 V to 3.3 V) --rppd--> 7 gates
```

The drawn core (rf_core) holds the switch devices with their body drives and body tap, the loopback
path, the bias divider with its regulator, the gate and bias resistors and the return and bypass
capacitors. The port matches, with their
Q = 10 inductors and their DC blocks, and the level shifters stay outside it. The regulator holds bias at
mid-rail against the charge that each mode change leaves on the RF nodes, sinking as well as sourcing
current, so that the loss settles within nanoseconds instead of the divider's microseconds.

Every switch device (the TX and RX series devices, the TX and RX shunts and the ANT shunt) sits in a
kit isolated p-well of its own, in 4 um fingers, with a body drive beside it: the body is held at vss
while the device is off, so that its junctions keep half the supply of reverse bias, and at a tap of
0.365 of vdd while it is on, 0.5 to 0.6 V under the RF nodes, which takes most of the body effect off the
on-resistance and keeps the junctions out of forward bias at the rated input, switched by the level shifter's two
outputs (out and out_b) and fed through 3.4 kohm, so that the body floats at 10 GHz. Each deep n-well is
fed from vdd through 3.4 kohm. Magic extracts no well junctions, so the five wells stand as the kit's
isolbox beside the drawn core in the top level (spice/rf_core_wells.spice), with the drawn areas, which
`make well-areas` holds to the layout. The shunt returns have a ground pin of their own, vss_rf. The loop
switches stay on the substrate.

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
| vss | supply | ground of the IP; its own connection to the chip ground, 50 pH or less |
| vss_rf | supply | ground of the shunt returns, joined to the chip ground apart from vss, with its own connection of 50 pH or less |

## Results

Every figure below comes from the sign-off run `signoff run signoff/tr_switch.toml` that .ci/run made on
2026-12-24 in a clean clone of commit 77f023c, with an empty HOME and the system's python3 first in PATH
(read from `build/signoff/tr_switch/spec/values.csv` and the runs' logs). The RF core is simulated from
its extracted layout, capacitance only, with every switch device finger by finger (copies of one 4 um
finger with the junction areas that the extraction gives it) and the five isolated wells' junctions as
the kit's isolbox with the drawn areas. The level shifters, port matches and sequencer are simulated from
their schematics and netlists, with estimated loads for the routes outside the core. signoff's own tables
call every row "on the schematic"; that is its wording for a configuration of kind models, and the
figures here are of the extracted core (signoff/pending, level_names). Corners are tt (3.3 V, 1.2 V,
27 C), slow_cold and slow_hot (ss, 2.97 V, 1.08 V, -20 and 85 C, passives wcs) and fast_hot (ff, 3.63 V,
1.32 V, 85 C, passives bcs). The small-signal figures hold for a return inductance of 1 pH and 50 pH from
each of vss and vss_rf to the chip ground (each cell gives 1 pH / 50 pH), and the loopback figures for ANT
at 50 ohm and open. A figure in bold misses its limit. The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
has the curves and the conditions.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Insertion loss ANT-TX, transmit, 9 to 11 GHz (dB) | <= 3.0 | 2.04 / 2.27 | 2.09 / 2.31 | 2.61 / 2.84 | 2.10 / 2.32 |
| Insertion loss ANT-RX, receive, 9 to 11 GHz (dB) | <= 3.0 | 2.07 / 2.31 | 2.13 / 2.37 | 2.65 / 2.90 | 2.12 / 2.36 |
| Isolation TX-RX, transmit, 10 GHz (dB) | >= 25 | 33.5 / 38.2 | 32.8 / 37.2 | 30.5 / 34.8 | 33.8 / 38.4 |
| Return loss ANT, transmit and receive (dB) | >= 10 | 20.1 / 18.5 | 18.8 / 17.2 | 16.4 / 15.6 | 20.7 / 19.8 |
| Return loss TX in transmit, RX in receive (dB) | >= 10 | 20.1 / 20.2 | 19.4 / 18.8 | 16.5 / 16.7 | 20.5 / 21.1 |
| Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB) | -24 to -16 | -18.0 / -18.1 | -19.1 / -18.9 | -21.3 / -20.4 | -17.4 / -17.7 |
| Loopback gain TX-RX, 10 GHz, ANT open (dB) | -24 to -16 | -18.1 / -18.2 | -19.2 / -19.1 | -21.6 / -20.7 | -17.4 / -17.8 |
| Input P1dB at TX, transmit, 10 GHz (dBm) | >= 15 | 17.9 | 16.9 | 16.1 | 18.6 |
| Rated maximum input at TX (dBm): lowest of P1dB, 0.5 V junction forward bias, 3.3 V oxide | printed (15 aimed at) | **14.0** | **14.2** | **13.8** | **13.3** |
| Settling to 0.1 dB, transmit to receive (ns) | <= 20 | 9.5 | 12.2 | 14.6 | 8.2 |
| Settling to 0.1 dB, receive to transmit (ns) | <= 20 | 9.5 | 12.1 | 14.7 | 8.2 |
| Settling into receive after a 20 dBm transmit burst (ns) | <= 20 (project row) | **none in 35 ns** | **none in 35 ns** | **none in 35 ns** | **32.6** |
| Modes that do their job (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Gates at reset level after power-up (of 7) | >= 7 | 7 | 7 | 7 | 7 |
| Bias at the reset release, share of final (%) | printed | 100 | 100 | 100 | 100 |
| Model against transistors, loss ANT-TX at 10 GHz (dB) | <= 0.3 | 0.000 | 0.000 | 0.000 | 0.000 |
| Model at its shipped defaults against transistors, loss ANT-TX at 10 GHz (dB) | <= 0.3 | 0.0005 | - | - | - |

The row of the model at its shipped defaults holds at tt alone, and its figure comes from `signoff sim
signoff/tr_switch.toml model --corner tt` of 2026-12-24, on the extracted core of commit 555e973 and the
model as it ships now.

Two figures miss what the work aimed at, and both stand in the table above in bold:

- The rated maximum input is 14.0, 14.2, 13.8 and 13.3 dBm at tt, slow_cold, slow_hot and fast_hot, under the 15 dBm
  aimed at; no row of the specification holds it. The oxide of the off TX shunt sets it: with the RF nodes
  at half the supply and an off gate at vss, every off oxide carries half the supply at rest, and the
  off shunt's gate follows tx_node by only about +-0.6 V, so 3.3 V comes at about 1.5 V of node peak
  (design notes, Rated input power). P1dB itself is 17.9, 16.9, 16.1 and 18.6 dBm.
- After a 20 dBm transmit burst, 6 dB over that rating, the receive loss does not settle within 0.1 dB in
  the 35 ns window at tt, slow_cold and slow_hot, and takes 32.6 ns at fast_hot (the project's own row,
  20 ns; 7.5 to 14.2 ns on the core before this one). Diagnostic runs point to the charge that the burst
  rectifies onto the DC blocks, which leaves through the 7.8 kohm chokes (28.1 ns with 3.9 kohm), not to
  the body tap (design notes, Burst before receive). The
  row and its bench's two offset rows stand in `signoff/pending`.

Every row of the specification is met at every corner, both returns and both ANT loads, on the
finger-form extraction of the isolated core: loss at most 2.84 dB ANT-TX and 2.90 dB ANT-RX (slow_hot,
50 pH), isolation 30.5 dB or more, return loss 15.6 dB or more, loopback -17.4 to -21.6 dB. The stretch
rows of 2.2 dB of loss and 17 dBm of P1dB are missed at slow_hot (and P1dB at slow_cold). Quiescent
current from both supplies at tt with the clock stopped is 41.2 uA (limit 50 uA). Over 10 mismatch samples at tt
the loopback gain lies between -18.29 and -17.80 dB over both returns and ANT loads, and every sample of the
powerup bench holds all seven gates at their reset level with bias at its final value at the release.
Every body and deep n-well sits within 0.001 mV of its feed at the operating point of every bench that
starts from one (rows of signoff/tr_switch.toml, at most 10 mV). The sequencer's self-checking bench
around the behavioural model fails none of its checks, its reset test leaves no unknown output, and the
sequencer through the stock OpenROAD flow has 1.088 ns of setup and 0.143 ns of hold slack at the slow
and fast corners with a 5% derate, with no router or antenna violation. The four planted faults of this
configuration (a level-shifter pull-up wired as a diode, the ANT match's port shunt entered at 11.4 um
for 1.14 um, the body drive's deep n-well fed from the tap's level instead of vdd in the drive's
schematic and the core's layout alike, a break that masks with the old mode) are each caught by the row
named for them.

The drawn core is 900.5 by 304.0 um (273,752 um2). It passes the kit's DRC deck and matches its
schematic in LVS, and the ANT node's two series buses left apart in the layout are caught by LVS
(`signoff run signoff/rf_core.toml`, SIGNOFF PASS in the same CI run, with the loss row on the
extraction met). Its RF nodes carry 51.3, 63.7 and 51.3 fF of extracted wiring (tx_node, ant_node,
rx_node; 236, 319 and 236 fF on the core before this one). The single isolated device and its body drive
pass in `signoff/iso_switch.toml`. The attempts, the sizing search, the loss budget and each failure met
are in `doc/design_notes.rst` (Isolated core).

Other figures printed by the same run:

- The loss error 20 ns after the switch from loopback to transmit is 0.05, 0.08, 0.11 and 0.04 dB at tt, slow_cold,
  slow_hot and fast_hot. No row holds it.
- The worst gate-oxide voltage of any HV device in the powerup and sequence benches is on the
  level-shifter devices, which carry the full supply (3.63 V at fast_hot), above the 3.3 V of the process
  specification; this is an open reliability item, which a stacked driver would close.
- The return sweep (design notes, Return sweep on the isolated core): every row holds up to 50 pH on each
  ground; at 100 pH on each, loss misses (3.18 / 4.14 dB at tt / slow_hot), and at 200 pH isolation falls
  to 16 dB, so the IP needs a connection of at most 50 pH from each of vss and vss_rf.
- The crossings of the supply, temperature, process and passive ranges (`make crossings`, design notes,
  Crossings on the isolated core) meet every row of their benches; the worst is slow_bcs, 2.97 dB of loss
  in receive at 50 pH, 0.03 dB under the limit.
- The mode-pin to make-edge latency is at most 6 clocks (30 ns); settling is counted from the make edge.
  The sequence bench's cosimulation adds 1 ns to every sequencer output, which the chip does not have.
- The sequence bench runs the synthesised sequencer as a gate-level netlist in Icarus through d_cosim,
  behind kit buffer cells, because on the kit's transistor cells one corner would take about half an
  hour. The powerup and idle_current benches run it on the kit's transistor cells.

## Getting started

The project needs ngspice 45, xschem, Magic, KLayout, Yosys, Icarus Verilog 13 (the version inside
ngspice's d_cosim), OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`), Python 3
with NumPy, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and the `signoff` command, which
judges every figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. Until then the open items stand in `signoff/pending`. The tests run in a virtual environment,
build/venv, which `make test` makes with the system's own packages visible and fills from PyPI with
pytest (and NumPy or KLayout's Python module where the system lacks them), because a Debian system Python
refuses pip. On such a system the venv module comes from the package python3-venv, which `.ci/run`
installs when it is missing.

On a fresh machine these two commands do all the set-up:

```
make typical    # netlists, synthesis, layout and extraction, then every bench at the typical corner
make test       # measurement, netlist and model tests (pytest), the sequencer's reset test and its bench (Icarus), the well-area check
```

`make typical` takes about ten minutes on 8 cores with the build (584 s on a clean clone of commit 77f023c
with another record beside it), most of it the sequence bench at tt (464 s). It
runs four benches at a time, prints a line when each bench starts and when it finishes, with the figures
that it printed, and then the table of every row at tt, which it also leaves in `build/typical/table.md`
and `values.csv`. Each status names the level of its figures (for example "met, rf_core extracted"), since
signoff's own tables say "on the schematic" for every row. A row that misses its limit is printed in
capitals (MISSED) and does not fail the command, since several rows are still open (`signoff/pending`). The
command fails when a bench cannot run or gives a row no value (NOT MEASURED) that does not stand in
`signoff/pending`, and then prints the failure from that bench's log in `build/typical`; the burst bench's
rows, which have no value at tt and stand there, are named as pending.

`make signoff` runs the whole sign-off of the switch over the four corners and the mismatch samples, and
`make layout-check` that of the drawn core (DRC, LVS and loss on the extraction); CI runs both
(`.ci/run`). Records that CI does not run are make targets whose results stand in the design notes:
`make sequence-fine` repeats the sequence bench at a 2 ps step, `make return-sweep` runs loss, isolation
and loopback from 1 to 200 pH of return, and `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature, process and passive ranges (records/crossings.toml).
`make iso-switch-check` signs off the single isolated switch device and its body drive
(signoff/iso_switch.toml), `make iso-switch-records` runs their two-ports and gate-edge bench at tt and
slow_hot on the schematic and the extraction, and `make body-records` drives the isolated device with the
switch's node swings at 15 and 20 dBm. `make settle-dwell` follows the receive loss and the bias levels
for 5 us after a switch at slow_hot.
`make model-frame` runs a radar frame through the behavioural model and `make model-compression` its
compression curve. The model's default parameters are the tt parameters of the current core, and a
simulation at another corner takes the model bench's parameter file of that corner, as `make model-frame
MODEL_RUN=build/signoff/tr_switch/spec/model/slow_hot` does. `make flow` runs the sequencer alone
through the stock OpenROAD flow (the sequencer_flow bench of the sign-off). `make layout-png` draws
doc/rf_core_layout.png, and `make datasheet-plots RUN="..."` the datasheet's plots from the run folders
that `make signoff` leaves.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: switch_core, bias_divider, loopback, level_shifter, port_match, port_match_ant, and iso_switch (one switch device on the isolated p-well) with its body_drive and body_tap |
| spice/ | rf_core with its body drives and tap, rf_core_wells (the isolbox of its five wells, beside it in the top level), the estimated loads of the routes outside it, the tr_switch top level, and iso_switch_wells (the isolbox above iso_switch, and iso_switch_driven with its drive) |
| layout/ | the Magic scripts of rf_core (with its bias cell) and of iso_switch with body_drive, the drawing procedures they share (draw.tcl), the GDS layer fix, the finger merge of the extraction, the well-area check, the RF-node wiring table (node_wiring.py, `make node-wiring`), the core's picture |
| rtl/, tb/ | the sequencer, its reset test and its self-checking bench around the behavioural model |
| model/ | the real-number behavioural model, its command bench (block simulations, then the model in Icarus) and its records |
| flow/ | the stock OpenROAD flow of the sequencer and the reading of its slack and violations |
| benches/ | ngspice testbenches, one for each group of rows |
| measure/ | tone fits, settling, burst, dwell, compression, junction and body-offset measurements used by the benches, and the feed levels and nodesets of every body and deep n-well (feeds.py, `make feeds`) |
| scripts/ | the supply rewrite of the synthesised netlist, the sequencer bench's driver, the table of make typical, the datasheet's plots |
| doc/ | the datasheet, the design notes, the design review, the plots |
| signoff/ | the sign-off configurations of the switch and the drawn core, the locked limits, the pending list |
| records/ | the configurations of the records outside CI: crossing corners, junction records, settling dwell |
| tests/ | measurement and netlist tests, their cases, and the planted faults (tests/faults/) |
| doc/ | design review, design notes, layout picture |
