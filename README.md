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
                                            cmim     ANT o--[port_match]--ant_node
 bias_divider (rhigh, cmim bypass) --rhigh chokes--> every RF node and shunt return
 sequencer (200 MHz, 1.2 V) --> 7 x level_shifter (1.2 V to 3.3 V) --rppd--> 7 gates
```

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

Every figure below comes from the schematic with estimated wire loads, in the sign-off run
`signoff run signoff/tr_switch.toml` made on 2026-12-22 on commit e62c7a0 (read from
`build/signoff/tr_switch/spec/values.csv`). CI repeated it on a fresh clone of commit 9b11861 and wrote
the same values. The core is not drawn yet, so no figure comes from an extracted
layout, and the behavioural model is not built yet. Corners are tt (3.3 V, 1.2 V, 27 C), slow_cold and
slow_hot (ss, 2.97 V, 1.08 V, -20 and 85 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 85 C, passives
bcs).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Insertion loss ANT-TX, transmit, 9 to 11 GHz | <= 3.0 dB | 2.41 | 2.50 | 2.81 | 2.39 |
| Insertion loss ANT-RX, receive, 9 to 11 GHz | <= 3.0 dB | 2.41 | 2.50 | 2.81 | 2.39 |
| Isolation TX-RX, transmit, 10 GHz | >= 25 dB | 28.2 | 29.3 | 27.8 | 27.1 |
| Return loss ANT, transmit | >= 10 dB | 20.2 | 20.0 | 18.2 | 20.4 |
| Return loss TX, transmit | >= 10 dB | 21.3 | 20.9 | 18.9 | 21.6 |
| Return loss ANT, receive | >= 10 dB | 20.2 | 20.0 | 18.2 | 20.4 |
| Return loss RX, receive | >= 10 dB | 21.3 | 20.9 | 18.9 | 21.6 |
| Loopback gain TX-RX, 10 GHz | -24 to -16 dB | -18.4 | -19.1 | -22.2 | -18.2 |
| Input P1dB at TX, transmit, 10 GHz | >= 15 dBm | 26.9 | 26.0 | 26.0 | 27.5 |
| Settling to 0.1 dB, transmit to receive | <= 20 ns | 11.2 | 14.1 | 17.6 | 9.7 |
| Settling to 0.1 dB, receive to transmit | <= 20 ns | 11.1 | 13.8 | 17.1 | 9.7 |
| Modes that do their job (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Gates at reset level after power-up (of 7) | >= 7 | 7 | 7 | 7 | 7 |

Quiescent current from both supplies at tt with the clock stopped is 14.4 uA (limit 50 uA). The
loopback gain over 10 mismatch samples at tt lies between -18.71 and -18.38 dB, and every one of 10
mismatch samples of the power-up bench holds all seven gates at their reset level. The stretch insertion
loss of 2.2 dB is missed at every corner (2.39 to 2.81 dB), and the stretch P1dB of 17 dBm is met.

Other figures printed by the same run:

- The loss error 20 ns after the switch from loopback to transmit is 0.04, 0.05, 0.08 and 0.03 dB at tt,
  slow_cold, slow_hot and fast_hot. No row holds it.
- The worst gate-oxide voltage of any HV device is 3.63 V at fast_hot in the powerup bench and 3.70 V
  during switching in the sequence bench. It is set by the level-shifter devices, which carry the full
  supply. This is above the 3.3 V of the process specification and is an open reliability item, which a
  stacked driver would close.
- The path does not compress by 1 dB below 26 dBm, well above the plan's estimate of 16.5 dBm from
  junction forward bias. Why has not been examined yet. Note that the off devices then see far more than
  3.3 V across their oxide, so the usable input power is set by reliability, not by compression.
- In loopback, TX to ANT and ANT to RX leak at about -19 dB at tt, mostly through the shared vss return
  (the 50 pH estimate of the benches). Loopback is judged on its TX to RX gain only.
- The sequence bench runs the synthesised sequencer as a gate-level netlist in Icarus through d_cosim,
  behind kit buffer cells, because on the kit's transistor cells one corner would take about half an hour.
  The powerup and idle_current benches run it on the kit's transistor cells.

## Getting started

The project needs ngspice 45, xschem, Yosys, Icarus Verilog, Python 3 with NumPy, the IHP SG13G2 PDK under
`PDK_ROOT` (default `/opt/pdk`) and the `signoff` command, which judges every figure against the
specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until then the open items
stand in `signoff/pending`. pytest is installed from PyPI by `make test` when it is missing.

On a fresh machine these two commands do all the set-up:

```
make typical    # netlists, synthesis, then every bench at the typical corner, with its table
make test       # measurement and netlist tests (pytest) and the sequencer's RTL test (Icarus)
```

`make signoff` runs the whole sign-off over the four corners and the mismatch samples, as CI does
(`.ci/run`). `make sequence-fine` repeats the sequence bench at a 1 ps step beside the 5 ps step of CI.
At present its 1 ps run stops with a timestep error at 288.6 ns, as the design notes record.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: switch_core, bias_divider, loopback, level_shifter, port_match |
| spice/ | rf_core, its estimated wire loads, and the tr_switch top level |
| rtl/, tb/ | the sequencer and its RTL test |
| benches/ | ngspice testbenches, one for each group of rows |
| measure/ | tone fits, settling and compression measurements used by the benches |
| scripts/ | the supply rewrite of the synthesised netlist |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
