Design notes
============

Each entry is a failure met while the first circuit was brought up, with its cause and the fix. All
figures are from the schematic with estimated wire loads. Those of the RF core and level shifter sections
come from block testbenches and ``signoff sim`` runs made while designing, at the corner named beside
each. The later sections name their run.

RF core
-------

* **First cut too lossy.** The sizes of the plan, drawn with 5 um fingers, gave 3.17 dB of insertion loss at
  slow_hot in a block bench. The kit's sg13_hv_nmos model puts a junction-to-body resistance of about
  5 kohm on each finger, divided by the finger count, so wide fingers put a lossy shunt on every drain. At
  slow_hot, 5, 2 and 1.5 um fingers gave 3.53, 3.07 and 2.96 dB in that bench. Fixed with 1.5 um fingers
  (series devices ng = 534) and the resizing below. 1 um fingers would save about 0.07 dB more at the cost
  of about 800 fingers a series device, and are left for the layout.
* **Ron at slow_hot above the plan.** The kit gives Ron x W of 6.25 kohm um at slow_hot, against 5.4 in the
  plan. The other corners agree (3.48, 3.9 and 3.42 kohm um at tt, slow_cold and fast_hot). The series
  devices grew from 640 to 800 um (7.8 ohm at slow_hot) and keep their 2 kohm gate rppd.
* **Shunt sizes.** The TX and RX shunts were cut from 960 to 560 um (2.2 kohm gate rppd) and the ANT shunt
  from 640 to 240 um (4 kohm). The smaller off capacitance lowers the loss, and isolation stays at 27 to
  30 dB over the corners.
* **Loopback leak path.** In loopback the TX to RX leak was expected through the two off series devices and
  ant_node. It comes instead through the 50 pH return inductance between vss and the bench ground (about
  -19.7 dB at about 70 degrees at every corner). With every switch nearly removed the leak stayed near
  -20 dB, and with the inductance removed it fell to -114 dB. The loop switches were cut from 130 to 70 um,
  because each off loop switch cost about 0.1 dB of transmit loss, and the series arm became 160 ohm so that
  the attenuator is centred on the sum of both paths.
* **Level shifters add loss.** With the real level shifters instead of a 200 ohm stand-in, insertion loss
  grew by about 0.17 dB at tt and slow_hot (0.01 to 0.02 dB for each shifter). The cause was not isolated,
  and the sizes were centred again in the benches with the real shifters.
* **Return inductance stalls the transient.** The bare 50 pH from vss to ground is undamped, so transients
  stopped with "timestep too small" on vss (powerup at slow_cold), and the sequence bench made no progress
  past its first picosecond. Every bench now damps the estimate with 100 ohm in parallel, which changes its
  impedance at 10 GHz by under 0.1 ohm. Insertion loss at tt rose from 2.368 to 2.414 dB with it.

Level shifter
-------------

* **Glitch while vdd ramps.** Below 0.6 to 0.8 V of vdd every node of the shifter sits at a fixed share of
  vdd, so out rose to 0.46 V at fast_hot while vdd_logic was absent. A 14 fF cmim from latch_b to vdd, and a
  0.5 um keeper that pulls latch low while latch_b is high, hold out below 0.15 V there. The worst case left
  is the loop gates at slow_cold (202 mV at 0.8 V of vdd), while the RF nodes are still near 0 V, so no
  device turns on.
* **Contention at a crossing corner.** With a 2 um pMOS on latch_b, the shifter took 6 ns to flip at sf,
  3.63 V, 1.08 V and -20 C. A 1 um pMOS against the 40 um pull-down fixed it.
* **Stray figures.** A ``meas`` in the control section prints ``name = value``, which the sign-off tool reads
  as a figure. The powerup and idle_current benches compute with vectors after ``linearize`` instead.
* **Break edge slower than the budget.** The falling delay is 1.25 to 2.16 ns against the 1 ns of the plan,
  and the rising delay is 1.04 to 1.13 ns at the slow corners. A stronger pMOS costs contention margin, as
  above. The break edge comes two clock cycles ahead of the make edge, so settling is measured after it.

Sequencer
---------

* **Transistor-level sequencer too slow for the sequence bench.** The 57 kit cells of the sequencer cost
  about 25 ms a time point in ngspice, so one corner of the sequence bench at a 5 ps step would take about
  30 minutes on the sequencer alone. Following the plan, the sequence bench runs the synthesised gate-level
  netlist in Icarus through d_cosim, behind kit buffers. The powerup and idle_current benches keep the
  sequencer on the kit's transistor cells, because their clock is stopped.
* **Kit cell models give X in Icarus.** The cell models take their flip-flop data from the delayed copies of
  their timing checks, which stay X unless Icarus is run with -gspecify. Every unused kit cell also became
  a root module, so the shell is named with -s.
* **Unknown state through the bridges.** An adc_bridge with separate low and high thresholds passes each
  clock edge through an unknown state, which made every flip-flop X after reset. The bridges now have one
  threshold at vdd_logic/2.
* **Nodeset did not hold a reference state.** A reference run that set the transistor-level flip-flops
  with .nodeset on their outputs came up with only some enables in the asked state. The reference runs now
  hold the enables of the destination mode in the cosimulation shell, with the clock stopped.
* **Cosimulation runs once a process.** After the main run, ngspice's reset could not restart the Icarus
  library ("This VVP simulation has already run"), so the reference runs lost the sequencer and were voided.
  Each reference run is now the same deck in a child ngspice, with the reference parameter set.
* **Reference runs came up in loopback.** The cosimulation gives no output in the operating point, so the
  first shell, which chose the held enables in Verilog, saw unknown mode pins and fell into its default
  case. The enables of a reference run are now chosen by XSPICE gates, which settle in the operating point.
* **Icarus in the RTL test.** ``$isunknown`` of a concatenation returned 1 with every bit at 0, and a
  reset given in a declaration made no negedge, so the asynchronous reset never fired. The test checks each
  output on its own and drives the reset at time 0.
* **Yosys output.** write_spice follows Yosys's own pin order rather than the Liberty file's, and numbers its
  instances, so the supply script reads the pin order from write_verilog -blackboxes and names each
  register after its output.

Measurements
------------

* **Scalar S-parameter.** ``sp lin 1`` returns scalars, so indexing ``s_3_1[0]`` failed in the loopback
  bench. It takes ``db(s_3_1)`` directly.

* **A ramping tone disturbed the fit of the other.** In the sequence bench at tt, the window in which the
  ANT tone turned on showed a TX to ANT loss of 0.55 dB against 2.37 dB around it, because the ANT port
  rings while its source ramps, and settle_to_transmit read 31.7 ns. A window in which either source is
  between 1% and 99% of its full amplitude is now left out, and settle_to_transmit reads 11.1 ns on the
  same run.
* **What loopback is judged on.** The first mode check also asked loopback to block TX to ANT and ANT to
  RX by 20 dB. At tt both leak at about -19 dB, mostly through the shared 50 pH return, and a 640 um ANT
  shunt (the plan's size) only moved TX to ANT to -21.8 to -25.2 dB while insertion loss at slow_hot rose
  to 2.97 dB. The specification asks only for the loopback gain, so loopback is judged on TX to RX within
  -20 +- 4 dB. The ANT leak in loopback is listed in the README as a property of this design.

* **Compression reference gain.** With the sweep starting at 0 dBm, the small-signal gain taken from the
  three lowest points was already compressed by a few tenths of a dB, which moved P1dB up by 0.3 to 0.6 dB
  on a known tanh curve. The sweep now starts at -10 dBm.
* **Loop variable in a file name.** ngspice read compression_$pin.txt as the variable pin.txt, so every
  point wrote one file. The name is now written compression_{$pin}.txt.

Open results
------------

* **The 1 ps repeat of the sequence bench stops.** ``make sequence-fine`` was run at tt. Its 1 ps run
  stopped at 288.6 ns with "timestep too small" on the vdd_logic supply branch, with the trapezoidal rule
  of CI and again with gear, at the same instant. This is near the break edge of the switch into loopback,
  and the cause (most likely the event timing of the XSPICE bridges at a 1 ps step) has not been found. The
  agreement between the 5 ps and 1 ps steps is therefore not shown. As a check of the integration method
  alone, gear at 5 ps gave 11.22 ns to receive, 11.04 ns to transmit and 0.036 dB after loopback, against
  11.21 ns, 11.10 ns and 0.037 dB from the trapezoidal 5 ps run of CI (both at tt, signoff sim of the
  sequence bench).
* **Stretch insertion loss.** The 2.2 dB stretch row is missed at every corner (2.39 to 2.81 dB in the
  sign-off run of the README). The finger width and the series size are the levers left.
* **Gate oxide of the level shifters.** The full-supply devices see 3.63 V at fast_hot, above the 3.3 V of
  the process specification, as the plan foresaw. A stacked driver would close it.
