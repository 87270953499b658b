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

RESULTS_TABLE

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
