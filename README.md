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
 sequencer (200 MHz, 1.2 V) --> 7 x level_shifter (1.2 V to 3.3 V) --rppd--> 7 gates
```

The drawn core (rf_core) holds the switch devices, the loopback path, the bias divider with its
regulator, the gate and bias resistors and the return and bypass capacitors. The port matches, with their
Q = 10 inductors and their DC blocks, and the level shifters stay outside it. The regulator holds bias at
mid-rail against the charge that each mode change leaves on the RF nodes, sinking as well as sourcing
current, so that the loss settles within nanoseconds instead of the divider's microseconds.

The switch devices still sit on the substrate. The isolated form that the re-sized core will take is
drawn and signed off on one device (signoff/iso_switch.toml): the device in the kit's isolated p-well,
and beside it its body drive, which holds the body at vss while the device is off and at a mid-rail tap
of its own while it is on, switched by the level shifter's two outputs (out and out_b) and fed through
2.4 kohm.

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

Every figure below comes from the sign-off run `signoff run signoff/tr_switch.toml` that .ci/run made on
2026-12-24 in a clean clone of commit 87d9b77, with an empty HOME and the system's python3 first in PATH
(read from `build/signoff/tr_switch/spec/values.csv` and the runs' logs). The RF core is simulated from
its extracted layout, capacitance only, with every switch device finger by finger: copies of one finger
with the junction areas that the extraction gives it, as the kit's own layout extraction sees a drawn
device. The level shifters, port matches and sequencer are simulated from their schematics and netlists,
with estimated loads for the routes outside the core. signoff's own tables call every row "on the
schematic"; that is its wording for a configuration of kind models, and the figures here are of the
extracted core (signoff/pending, level_names). Corners are tt (3.3 V, 1.2 V, 27 C), slow_cold and
slow_hot (ss, 2.97 V, 1.08 V, -20 and 85 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 85 C,
passives bcs). The small-signal figures hold for a return inductance from the IP's vss to the chip ground
of 1 pH and 50 pH (each cell gives 1 pH / 50 pH), and the loopback figures for ANT at 50 ohm and open. A
figure in bold misses its limit. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the curves
and the conditions.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Insertion loss ANT-TX, transmit, 9 to 11 GHz (dB) | <= 3.0 | **4.69 / 4.56** | **5.11 / 4.64** | **5.74 / 5.39** | **4.49 / 4.77** |
| Insertion loss ANT-RX, receive, 9 to 11 GHz (dB) | <= 3.0 | **4.69 / 4.56** | **5.11 / 4.64** | **5.74 / 5.39** | **4.49 / 4.77** |
| Isolation TX-RX, transmit, 10 GHz (dB) | >= 25 | 36.8 / 30.1 | 36.0 / 28.3 | 34.0 / 28.0 | 37.2 / 31.2 |
| Return loss ANT, transmit and receive (dB) | >= 10 | 14.6 / 13.2 | 14.3 / 14.9 | 12.9 / 12.9 | 12.7 / 11.0 |
| Return loss TX in transmit, RX in receive (dB) | >= 10 | 13.5 / 12.8 | 13.2 / 13.7 | 11.4 / 11.9 | 12.3 / 11.0 |
| Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB) | -24 to -16 | -23.9 / -17.1 | **-24.7** / -17.2 | **-27.0** / -17.6 | -23.5 / -17.2 |
| Loopback gain TX-RX, 10 GHz, ANT open (dB) | -24 to -16 | -23.6 / -17.2 | **-24.4** / -17.3 | **-26.3** / -17.7 | -23.2 / -17.2 |
| Input P1dB at TX, transmit, 10 GHz (dBm) | >= 15 | 21.3 | 17.3 | 17.2 | 23.7 |
| Settling to 0.1 dB, transmit to receive (ns) | <= 20 | 8.9 | 11.3 | 14.5 | 7.6 |
| Settling to 0.1 dB, receive to transmit (ns) | <= 20 | 8.2 | 9.9 | 11.7 | 7.3 |
| Settling into receive after a 20 dBm transmit burst (ns) | <= 20 (project row) | 8.8 | 11.3 | 14.2 | 7.5 |
| Modes that do their job (of 4) | >= 4 | **2** | **2** | **2** | **2** |
| Gates at reset level after power-up (of 7) | >= 7 | 7 | 7 | 7 | 7 |
| Bias at the reset release, share of final (%) | printed | 100 | 100 | 100 | 100 |
| Model against transistors, loss ANT-TX at 10 GHz (dB) | <= 0.3 | 0.021 | 0.026 | 0.027 | 0.017 |

The loss row is missed by 1.5 to 2.7 dB. The core has not been re-sized for the finger form yet: only its
port matches were tuned again. Before the finger form the figures were taken with the fingers of each
device merged into one instance, which the kit's model treats as a device whose junctions sit behind
about 2 kohm. That form is the kit's pre-layout estimate only: it gave 3.75 / 3.75 dB at tt and 4.49 /
4.40 dB at slow_hot on the same core with the earlier matches (design notes, Device form). The re-sized
core on the kit's isolated p-well, with each body switched by its drive, comes next. In the sequence bench
transmit and receive are not counted as doing their job because their loss is over 3.0 dB; isolate and
loopback are.

The settling rows have values at slow_hot since the bias regulator joined the core. A 5 us dwell after a
switch showed that the net switching charge lifted the whole bias network by about 12 mV, which the
divider alone brought down with a 9 us time constant (design notes, Settling offset at slow_hot).

Quiescent current from both supplies at tt with the clock stopped is 32.3 uA (limit 50 uA), of which the
bias regulator takes 15.7 uA. Over 10 mismatch samples at tt the loopback gain lies between -24.10 and
-17.11 dB over both returns and ANT loads (samples 1, 3, 4 and 5 miss at 1 pH with ANT at 50 ohm), and
every sample of the powerup bench holds all seven gates at their reset level with bias at its final
value at the release. At slow_cold (a run outside the sign-off, design notes, Power-up) all 10 samples
hold all gates; the two copies of one sample can sit 25 mV apart at the final level, the offset of the
regulator's input pair. The stretch insertion loss of 2.2 dB is missed, and the stretch P1dB of 17 dBm
is met (17.2 dBm at slow_hot). The sequencer's self-checking bench around the behavioural model fails none
of its checks, its reset test leaves no unknown output, and the sequencer through the stock OpenROAD flow
has 1.088 ns of setup and 0.143 ns of hold slack at the slow and fast corners with a 5% derate, with no
router or antenna violation. The three planted faults of this configuration (a level-shifter pull-up
wired as a diode, the ANT match's shunt entered at 81.5 um for 18.5 um, a break that masks with the old
mode) are each caught by the row named for them.

The drawn core is 671 by 269 um (180,687 um2). One switch device drawn on the kit's isolated p-well
(655 um2 with its rings) and its body drive (325 um2), both in `signoff/iso_switch.toml`, are the first
step of the redesign. All three pass the kit's DRC deck and match their schematics in LVS, and the ANT
node trunks left apart in the layout are caught by LVS (`signoff run signoff/rf_core.toml`, `signoff run
signoff/iso_switch.toml`, in CI). The misses stand in `signoff/pending`, and the attempts at each are in
`doc/design_notes.rst`.

Other figures printed by the same run:

- The rated maximum input power is 17.2 dBm, set at slow_hot by P1dB. A switch device's oxide first
  reaches 3.3 V at 18.5, 18.1, 17.8 and 18.5 dBm, and an RF node or return is first forward-biased by
  0.5 V against its body (vss in today's core) at 22.1, 21.2, 21.0 and 22.8 dBm at tt, slow_cold,
  slow_hot and fast_hot. These come from 3 ns runs, which leave out the slow self-bias of the DC blocks.
- The loss error 20 ns after the switch from loopback to transmit is 0.04, 0.05, 0.07 and 0.03 dB at tt,
  slow_cold, slow_hot and fast_hot. No row holds it.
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

`make typical` takes about five minutes on 8 cores with the build (311 s on a clean clone of commit
d09bb15 with nothing else running), most of it the sequence bench at tt (286 s). It
runs four benches at a time, prints a line when each bench starts and when it finishes, with the figures
that it printed, and then the table of every row at tt, which it also leaves in `build/typical/table.md`
and `values.csv`. Each status names the level of its figures (for example "met, rf_core extracted"), since
signoff's own tables say "on the schematic" for every row. A row that misses its limit is printed in
capitals (MISSED) and does not fail the command, since several rows are still open (`signoff/pending`). The command fails only when a bench
cannot run or gives a row no value (NOT MEASURED), and then prints the failure from that bench's log in
`build/typical`.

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
compression curve. `make flow` runs the sequencer alone through the stock OpenROAD flow (the
sequencer_flow bench of the sign-off). `make layout-png` draws doc/rf_core_layout.png, and `make
datasheet-plots RUN="..."` the datasheet's plots from the run folders that `make signoff` leaves.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: switch_core, bias_divider, loopback, level_shifter, port_match, port_match_ant, and iso_switch (one switch device on the isolated p-well) with its body_drive and body_tap |
| spice/ | rf_core, the estimated loads of the routes outside it, the tr_switch top level, and iso_switch_wells (the isolbox above iso_switch, and iso_switch_driven with its drive) |
| layout/ | the Magic scripts of rf_core and of iso_switch with body_drive, the GDS layer fix, the finger merge of the extraction, the well-area check, the core's picture |
| rtl/, tb/ | the sequencer, its reset test and its self-checking bench around the behavioural model |
| model/ | the real-number behavioural model, its command bench (block simulations, then the model in Icarus) and its records |
| flow/ | the stock OpenROAD flow of the sequencer and the reading of its slack and violations |
| benches/ | ngspice testbenches, one for each group of rows |
| measure/ | tone fits, settling, burst, dwell, compression, junction and body-offset measurements used by the benches |
| scripts/ | the supply rewrite of the synthesised netlist, the sequencer bench's driver, the table of make typical, the datasheet's plots |
| doc/ | the datasheet, the design notes, the design review, the plots |
| signoff/ | the sign-off configurations of the switch and the drawn core, the locked limits, the pending list |
| records/ | the configurations of the records outside CI: crossing corners, junction records, settling dwell |
| tests/ | measurement and netlist tests, their cases, and the planted faults (tests/faults/) |
| doc/ | design review, design notes, layout picture |
