Design notes
============

Each entry is a failure met while the switch was brought up, with its cause and the fix. The first
sections cover the first circuit, on the schematic with estimated wire loads; their figures come from
block testbenches and ``signoff sim`` runs made while designing, at the corner named beside each. The
sections from "Honest conditions" on cover the re-sized and drawn core, and each names its run.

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

Honest conditions
-----------------

The S-parameter benches take the return inductance from vss to the bench ground as ``l_return`` (1 pH and
50 pH, undamped), and the loopback bench terminates ANT in ``r_ant`` (50 ohm and open) with ports at TX
and RX only. The DC blocks of the port matches use the kit's RF MIM model (cap_rfcmim), which carries the
bottom plate and its substrate network. On the sizes of the first circuit, ``signoff sim
signoff/tr_switch.toml sparams_transmit --corner slow_hot`` then gave 3.30 / 3.46 dB of loss at 1 / 50 pH
and 24.9 dB of isolation at 1 pH, and the loopback bench -27.5 dB (1 pH, ANT at 50 ohm) to -21.3 dB.

Loss budget at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~

Taken before any resizing, on the sizes of the first circuit (series 800 um, shunts 560 um, ANT shunt
240 um, loop switches 70 um, 1.5 um fingers, three 68 um RF MIM DC blocks a port, 0.675 nH at Q = 10).
Each element was made ideal in turn in a private copy of the whole switch, with the match left as it
was, so the rows overlap and do not add up. An ideal DC block or return is a 1 uF capacitor, so that
every node keeps its operating point. Schematic with estimated wire loads.

==========================================  ==============  ===============
Element made ideal                          Saved at 1 pH   Saved at 50 pH
==========================================  ==============  ===============
Inductor loss (Q = 10 to lossless)          1.47 dB         1.35 dB
Series on-resistance (channel shorted)      0.82            0.83
DC blocks (ideal capacitor)                 0.46            0.71
DC blocks, bottom plate and substrate only  0.46            0.70
Off RX series device (removed)              0.44            0.54
Off TX shunt (removed)                      0.19            0.33
Wire loads (removed)                        0.16            0.30
Gate resistors (ideal choke)                0.16            0.13
Off ANT shunt (removed)                     0.15            0.21
Off loop switches (removed)                 0.12            0.14
Level shifters (ideal source to vss)        0.00            0.12
RF node chokes (ideal choke)                0.02            0.02
Shunt returns, bias divider                 0.00            0.00
==========================================  ==============  ===============

The inductors cost most, and the inductance that a match needs grows with the capacitance on its node,
so the off devices, the plates and the wire loads are paid again in the inductor row. The DC blocks cost
only through their bottom plate. The level shifters cost loss only with a return inductance, because an
on gate then hangs on vdd, which is not vss at RF.

Re-sizing on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes were found by coordinate descent in a private parametrised copy of the switch over the four
corners, both returns and both ANT loads, and every result was confirmed with ``signoff sim``. The cost was
the slow_hot loss plus penalties for isolation, return loss and loopback gain near their limits.

* **Sizes.** Series 577 um, shunts 535 um, ANT shunt 304 um and loop switches 72 um, all with 1 um
  fingers. Gate resistors follow the widths at a 3.7 ns time constant (4 ns for the ANT shunt). The
  attenuator is a 285 ohm series arm with 15.6 kohm shunt arms.
* **DC block at the port.** Each match is now port, shunt MIM, DC block, inductor, node. Next to the
  inductor the block's bottom plate loaded a node inside the match whichever way it faced. At the port it
  meets 50 ohm, and the re-tuned match lost 0.10 dB less.
* **Separate ANT match.** ant_node carries both series devices and the ANT shunt, so it has a leaf of its
  own, port_match_ant.
* **Loopback leak through the return.** With the loop switches removed and a 1000 um ANT shunt, TX to RX
  in loopback was -38 dB at 1 pH but -20 dB at 50 pH at tt, and no single element carried it. The return
  currents of every capacitance to vss in the detuned TX match come back through the return. The loop
  path is therefore centred on the sum of path and leak, and the attenuator is nearly a plain series
  resistor, because shunt arms of 800 ohm made the gain follow the detuned matches, which moved it by 3 to
  4 dB between tt and slow_hot.
* **Slow tail after the make edge.** With 3.3 pF and 4.7 pF DC blocks the loss at slow_hot was still
  0.17 dB off its final value 20 ns after the make edge, and the settle rows gave no value there. The make
  edge draws channel charge from a node group that only the DC blocks hold, and faster chokes did not
  help. Fixed with 13.8 pF (two 6.9 pF RF MIMs) at every port, absorbed in the match, at about 0.03 dB of
  loss (eleven variants run in the sequence bench at slow_hot, 3.3 pF to 20.7 pF).
* **Ideal DC block that moved the operating point.** The first budget replaced the blocks by 1 mohm,
  which tied the RF nodes to the 0 V ports and doubled the on gate drive, so the blocks seemed to cost
  1.0 dB. Ideal parts on a DC boundary are now 1 uF.
* **Gate resistors in the gigaohms.** The search first counted the width twice when it sized the gate
  resistors from the time constant, which gave 14 dB of loss at tt. The widths are now used once.

On the schematic with estimated wire loads (``signoff sim`` of the three S-parameter benches at each
corner, before the core was drawn) loss was 2.39 / 2.55 dB at tt and 2.90 / 2.98 dB at slow_hot, isolation
25.9 dB or more, return loss 17.1 dB or more, and loopback -23.6 to -16.5 dB over the corners, returns,
ANT loads and 10 mismatch samples.

**Loss at most 2.8 dB at slow_hot on the schematic**, the room left for extraction, was missed. Attempts,
each at slow_hot, 1 / 50 pH:

1. Coordinate descent over widths, matches and attenuator (12 variables, converged) with 3.3 pF and
   4.7 pF DC blocks: 2.79 / 2.96 dB. These blocks fail the settle rows.
2. Gate time constant of the series devices and shunts from 3.7 to 5 ns: 2.73 / 2.89 dB with the small
   blocks. Not kept, because settling at slow_hot has no margin.
3. One 7.4 pF return MIM a shunt in place of three: 2.76 / 2.92 dB, isolation 25.7 dB.
4. Coordinate descent again with the 13.8 pF blocks fixed: no loss under 2.98 dB at 50 pH inside the
   loopback margins.

**Body floating** was tried once, in the private copy only: each switch device on the kit's isolated
p-well (isolbox, deep n-well at vdd), its body fed at mid-rail through 20 kohm of rhigh, match not tuned
again. Loss at slow_hot fell from 2.90 / 2.98 dB to 2.68 / 2.80 dB, isolation at 1 pH rose from 25.9 to
26.5 dB, and the loopback gain rose by 0.5 to 1.5 dB. An isolated device drawn in Magic with
``hvdeep_nwell_draw`` and a tap matched a schematic without isolbox, with body and deep n-well as ports,
but Magic extracts no isolbox, so its well junctions are missing, and signoff refuses the isolbox in the
schematic unless the project gives its own extraction. It also showed a TGO.f error at the deep n-well
ring, which the section Isolated switch device mends. The leaves keep their bodies at vss.

**Transmit at slow_hot in the sequence bench.** On these schematic sizes the sequence bench read
3.05 dB TX to ANT at 10 GHz at slow_hot, against the bench's 3.0 dB pass threshold, so modes_correct was
3 there. The S-parameter bench gives 2.94 dB at 10 GHz for the same path, and the 0.07 dB left over
appeared only with the larger DC blocks. Its cause has not been found.

Drawn core
----------

layout/rf_core.tcl draws rf_core in Magic with the kit's generators. ``signoff run signoff/rf_core.toml``
passes the kit's DRC deck and LVS. Each switch device is a set of rows of 1 um fingers, which LVS merges
into the schematic's device. The TX and RX halves are mirrored about the ANT shunt, which is drawn as two
mirrored halves on one return trunk.

* **Magic writes every finger as a device.** Magic's extraction gives each 1 um finger as a device of its
  own, with its share of the diffusion as junction area. The kit's sg13_hv_nmos takes the finger count
  (ng) into its bulk and junction network and states that an extractor must supply it. With the fingers
  as devices of their own, an on 577 um device with drain and source shorted showed 1.66 pF and 2.1 mS to
  ground at 10 GHz, against 0.14 pF and 26 mS as one device of 577 fingers, and a series device alone
  between 50 ohm ports lost 2.28 dB against 0.80 dB (tt, probe decks). The netlist that both
  configurations simulate is therefore Magic's, with the fingers of each drawn device merged back into one
  device of their count by layout/merge_fingers.py (``extracted`` in the configurations). Every wiring
  capacitance of Magic's extraction is kept. Which of the two forms is nearer the silicon is not settled
  here; the merged form is the one the kit's model is written for.
* **Wiring capacitance of the first drawing.** With finger straps on Metal1 and Metal2, buses on Metal3
  to Metal5 and two Metal1 gate straps along every row, the extraction put 429 fF on tx_node and 562 fF
  on ant_node, 105 fF of it across each series device, 97 fF across each off shunt and about 70 fF to
  each gate. Loss on the extraction was 6.45 / 7.40 dB at tt and 6.97 / 7.75 dB at slow_hot, with return
  loss of 5 to 6 dB. The second drawing keeps every contact strip on Metal1, joins the gates in a poly
  bar above each row, and runs the buses on Metal2 only. Across a series device the coupling fell to
  46 fF and across a shunt to 42 fF, and the totals to 236 fF on tx_node and 319 fF on ant_node. Coupling
  to vss rose from 67 to 86 fF on tx_node, from the longer Metal1 strips over bare substrate.
* **Layout script.** The script deletes its own cells before drawing, because painting over a reloaded
  cell left stale vias. Cuts are inset 0.1 um in their metal (0.4 um for TopVia1, TV1.d). A generated
  instance is moved by its abutment box, not its origin. Bus cuts stop 0.5 um short of the trunks, whose
  cuts lie on another grid (V3.b, V4.b). A label on a generated resistor's pad is not drawn in the top
  cell, so each port label sits on a small piece of metal of its own. The two ant_node trunks meet in a
  TopMetal1 strip under the ANT shunt. Magic's GDS lacks EXTBlock on rppd and rhigh and nSD on rhigh,
  which layout/rf_core_gds.py adds.
* **Inner chokes cut off by a shorter choke.** When the chokes were shortened to 1.11 um (Switching on
  the extracted core), the one variable set the length of the loopback's inner-node chokes too, and
  their foot, hung from a fixed top, rose above the inner node's Metal3, so LVS found two nets left
  apart (inner_tx and inner_rx without their chokes). The inner chokes have their own length,
  inner_choke_l (6.66 um as before), and the drawing passes LVS again.
* **Resistance not extracted.** The extraction carries capacitance only. The Metal2 buses come to about
  0.4 to 0.5 ohm a node and the poly gate bars to about 2 kohm in series with the gate resistors, by hand.

Device form
-----------

The switch devices are now simulated as the kit's own extraction sees a drawn device: one finger of the
drawn width, copied m times, with the junction area and perimeter of its share of the diffusion
(``sg13_hv_nmos w=1u l=0.45u ng=1 m=577 as=0.19p ad=0.19p ps=1.38u pd=1.38u`` for a series device). The
leaves give these areas, which Magic's extraction gives for an inner 1 um finger, because the kit's
ng = 1 default draws each finger with its own 0.34 um end diffusion. layout/merge_fingers.py now writes
the extraction as copies of equal fingers, so the row-end fingers (0.34 um2 on their outer side) stay
apart from the inner ones, and m copies simulate exactly as that many separate instances. The level
shifters' multi-finger devices follow the same form with areas for their finger width.

* **The merged form hid the junctions.** The card sets the bulk and well resistances of an instance to
  0.002*ng/w ohm, which PSP takes as whole-device values, so one device of 577 fingers keeps its
  source/drain junctions behind about 2 kohm and they vanish at 10 GHz. The merge of the drawn core
  wrote exactly that form, so every loss figure before this section is the kit's pre-layout estimate,
  not a figure of the drawn devices.

Same decks, same matches, only the device form changed (``signoff sim signoff/tr_switch.toml
sparams_transmit sparams_receive --corner tt,slow_hot`` on the extracted core, before and after commit
23801bb). Each cell gives 1 pH / 50 pH; receive equals transmit within 0.001 dB.

=========================  ==============  ==============  =================  =================
Figure                     tt, merged      tt, fingers     slow_hot, merged   slow_hot, fingers
=========================  ==============  ==============  =================  =================
Loss ANT-TX (dB)           3.75 / 3.75     6.00 / 6.10     4.49 / 4.40        6.92 / 6.80
Isolation TX-RX (dB)       29.4 / 34.7     37.6 / 35.0     26.0 / 29.2        34.6 / 31.6
Return loss ANT (dB)       14.5 / 12.4     8.97 / 7.72     13.3 / 12.2        9.41 / 8.32
Return loss TX (dB)        17.0 / 15.6     9.81 / 9.05     14.2 / 14.8        10.3 / 9.98
=========================  ==============  ==============  =================  =================

The junctions load every RF node, which detunes the matches and is paid again in the Q = 10 inductors. The matches were tuned again for the finger form with the core unchanged
(coordinate descent over the port shunt and inductor of each match at tt, slow_hot, slow_cold and
fast_hot, both returns, return loss and isolation held with 0.7 dB of margin, in a private copy of the
transmit deck): TX and RX now take a 0.49 pF shunt (18.1 um cmim) and 0.510 nH, ANT a 0.51 pF shunt
(18.5 um) and 0.521 nH. Worst loss from 9 to 11 GHz is then 4.71 / 4.57 dB at tt and 5.78 / 5.45 dB at
slow_hot, isolation 28.1 dB or more and return loss 11.0 dB or more at every corner (``signoff sim`` of
the three S-parameter benches at the four corners and 10 samples, commit after 23801bb). The review's
probe gave 8.90 dB at tt finger by finger; it took the kit's ng = 1 default areas, about twice the
drawn ones.

* **Mismatch of the copies.** In the kit's mismatch library each instance draws its threshold and
  mobility offsets once, with a spread scaled by 1/sqrt(m*w*l), so the m copies of a finger share one
  draw whose spread is that of the whole device, as the average of m independent fingers would be. The
  width and length offsets (3 nm each) are drawn once for the finger and applied to every copy, so the
  width of the whole device moves by 0.3% together, where independent fingers would average to about
  0.01%. The mismatch rows therefore overstate the width spread of the switch devices; their threshold
  spread is the kit's.

Power-up
--------

* **Bias too slow for the reset release.** The divider charged about 125 pF through the chokes plus its
  own 52 pF through 55 kohm, so at the 20 us release bias stood at 74% of its final value at slow_cold.
  The divider now has a fast path: a 1 um / 1 um sg13_hv_nmos diode on a reference about 50 mV under
  mid-rail drives the gate of a 10 um / 1 um follower from vdd into bias. Both sit at the same source
  potential, so the follower conducts hard while bias is low and sits a decade under the diode's current
  density once the divider has settled. Idle current at tt rose from 14.4 to 16.7 uA, and bias sits 6 to
  27 mV above mid-rail (slow_cold to fast_hot), from the follower's leakage. The 20 us hold stands.
* **Bench stopped before the release.** The powerup bench ended at 41 us, before the 51 us release it
  stands for (supplies valid at 31 us). It now runs to the release, prints bias and the RF-node levels
  there against their final values from an operating point, and keeps the gate and oxide figures.
* **Timestep too small at slow_cold.** The re-sized leaves stopped powerup at 5 us on vss. Fixed with
  reltol = 1e-4 in the bench.
* **Inner probes of the extracted core.** A probe written with a loop variable inside its hierarchical
  name (``xdut_{$copy}.xcore.xswitch.return_tx``) was not renamed to the extracted core's flat name, and
  the run failed, and so did one behind the bench's own instance (``xdut.xcore.xswitch.g_tx_series``).
  The powerup, compression and sequence benches now name every inner net whole, from the core's
  instance down, in one list.
* **Mismatch samples at slow_cold stop.** With the 3.9 kohm chokes (Switching on the extracted core),
  ``signoff sim`` of powerup at slow_cold with its 10 mismatch samples gave 7 gates defined, 98.9% bias
  at the release and 98.9% on the RF nodes for the nominal run, but 6 of the 10 samples stopped with a
  timestep too small at 25.0 us on vss_a. Run again with a largest step of 5 ns, every sample held all
  seven gates at their reset level, but in 4 of those samples the final bias read about 2 mV and
  bias_at_release_pct printed 1000, the start value of the bench's search for the lowest share.
* **Final bias of an unpowered circuit.** The final levels come from an operating point at the supplies'
  dc values. On the extraction with one-finger switch devices (commit 23801bb, extracted), that operating
  point at slow_cold fails to converge for mismatch samples 2 and 10 of 10: dynamic gmin stepping, true
  gmin stepping and source stepping all fail. ngspice then falls back to its transient operating point
  without saying so in the figures, and that transient holds every PWL supply at its time-zero value of
  0 V, so it returns the unpowered circuit (bias 0.12 to 0.13 mV at every level of both copies). The
  2 mV point of the earlier runs, on the merged-finger extraction, is taken to be the same fallback; it
  was not run again. The divider and its follower are not at fault: at the final supplies nothing but
  the lower divider resistor carries bias current to vss, so no solution holds bias near 0 V against the
  15 uA of the upper one, and each sample that converges gives bias 1.473 to 1.501 V (copy a). Attempts at making every sample converge, each an
  operating point of sample 10 (or 2) alone from a copy of the run's deck: a nodeset of bias at 1.49 V
  (still fails), one copy at a time with the other copy's supplies at zero (sample 2 converges, but
  copy a of sample 3 and of sample 10 then fail), a dc sweep of vdd from 0 V with the logic supply up
  (its first point did not converge in sample 10 either), 100 gmin and source steps with itl1 = 500 (fails), and ngspice's optran
  with a 100 us supply ramp (ends with vdd at 0 V, since it too takes the PWL's time-zero value). None
  was taken in.
* **Impossible final level rejected.** Bias and every RF node and return sit near mid-rail once settled.
  The bench now checks each copy's final levels against 40 to 60% of vdd and, outside that, prints an
  error line, which voids the run, and reports zero gates defined. The shares at the release are the
  lowest of the measured shares, with no search start value; a run that stops early prints failing
  values. In the slow_cold mismatch run below, sample 3 (whose operating point failed) was rejected this
  way.
* **Powerup mismatch at slow_cold.** ``signoff sim signoff/tr_switch.toml powerup --corner slow_cold
  --samples 10 -j 2`` on the extracted core, at commit 23801bb with the bench as it then stood (trtol=1,
  and one operating point per copy), stopped by hand after four samples to try the operating-point
  fixes above:

  ==========  ==============  ====================  ==================
  Run         Gates (of 7)    Bias at release (%)   Wall time (2 jobs)
  ==========  ==============  ====================  ==================
  nominal     7               98.93                 4 min 35 s
  sample 1    7               99.18                 5 min 35 s
  sample 2    7               98.93                 5 min 17 s
  sample 3    rejected        none                  7 min 11 s
  ==========  ==============  ====================  ==================

  The committed bench keeps the operating point of both copies at once, in which sample 3 converges and
  samples 2 and 10 do not, so those two samples now fail instead of passing.

  With the committed bench (``signoff sim signoff/tr_switch.toml powerup --corner slow_cold --samples 10
  -j 4``, extracted, in the work tree of commit a1dd604), the operating point of samples 2, 9 and 10 fell
  back to the unpowered circuit (final levels at 3 to 5e-5 of vdd), and the bench rejected all three
  with its error line, so signoff voided them. The nominal run and the other seven samples held all
  seven gates at their reset level, with bias at 98.93% (nominal) and 98.31 to 99.56% of its final value
  at the release. The whole run took 19 min 41 s on 4 jobs beside the sign-off run. The failed
  operating point is still open (signoff/pending); the row startup_mismatch samples at tt, where all 10
  pass.
* **Operating point mended.** The operating point of sample 10 at slow_cold, taken alone from a copy of
  the run's deck with the transient left out, fails with ngspice's default solver as before (dynamic
  gmin, true gmin and source stepping fail, and the transient fallback returns bias at 0.08 mV with both
  supplies at 0 V, 2 min 21 s), while the same deck on KLU converges in its first dynamic gmin stepping
  in 22 s, with bias at 1.4836 V in both copies. Altering the supply ramps to their final values before
  the operating point, so that the fallback would at least see the supplies, was tried on the same deck
  and stopped after several minutes in the transient fallback. On KLU the whole slow_cold run with its
  ten samples converged (``signoff sim -j 2 signoff/tr_switch.toml powerup --corner slow_cold --samples
  10``, extracted, before the bias regulator, 8 min 36 s beside other simulations): every run held all
  seven gates, final bias 1.4729 to 1.5120 V, bias at 98.31 to 99.56% of it at the release (nominal
  98.93%, as with the default solver).
* **Operating point with the bias regulator.** With the regulator of "Settling offset at slow_hot" the
  nominal operating point at slow_cold failed on KLU at the bench's reltol = 1e-4 and converged at the
  default tolerance on either solver; at the default tolerance KLU then failed samples 4 and 7, which
  ngspice's own solver solved. So no one setting converges everywhere. The bench now takes the
  operating point at the default tolerance on ngspice's own solver, tries a point whose levels lie
  outside 40 to 60% of vdd once more on KLU, fails the run if that fails too, and runs the transient on
  KLU with reltol = 1e-4. ``signoff sim -j 4 signoff/tr_switch.toml powerup --corner slow_cold --samples
  10`` (extracted, with the regulator, 16 min 13 s beside other simulations): the nominal run and all ten
  samples converged at the first try and hold all seven gates, with final bias 1.4676 to 1.5028 V and
  bias at 100% of it at the release, since the regulator now holds it. The two copies of one sample can
  sit 25 mV apart (sample 4: 1.4801 and 1.4553 V), the offset of the regulator's input pair under
  mismatch. At the 6.4 dB/V of loss against node level measured at slow_hot that is about 0.16 dB, which
  no row samples yet (the mismatch rows sample loopback and power-up); a wider pair is left for the
  re-sized core.

* **Powerup with trtol=1.** ``signoff sim signoff/tr_switch.toml powerup --corner
  slow_cold,slow_hot,fast_hot --samples 0 -j 1`` and ``--corner tt --samples 10 -j 1`` at commit 8c5a9b4,
  extracted, each beside one other simulation. Every run kept the 50 ns step and ran through:

  ===========================  ==============  ====================  ===========
  Run                          Gates (of 7)    Bias at release (%)   Wall time
  ===========================  ==============  ====================  ===========
  tt                           7               99.72                 2 min 24 s
  tt, 10 samples               7 in each       99.47 to 99.91        28 min 23 s
  slow_cold                    7               98.93                 about 3 min
  slow_hot                     7               99.34                 about 3 min
  fast_hot                     7               99.98                 about 3 min
  ===========================  ==============  ====================  ===========

  The tt samples include the nominal run (11 runs in all), and the three other corners took 8 min 34 s
  together.

Compression
-----------

The compression bench writes, at every input power, the largest forward bias of any drain or source
junction against the vss body (RF nodes, shunt returns and loop inner nodes) and the largest voltage
across any switch device's gate oxide. measure/compression.py takes each over the last 1 ns and prints the
input power of the first 0.5 V of forward bias (p_junction_dbm), of the first 3.3 V across an oxide
(p_oxide_dbm) and the lowest of these and P1dB (p_max_in_dbm). A run lasts 3 ns, far shorter than the
choke time constants, so the self-bias that rectification would build on the DC blocks is not in these
figures.

The sweep is planned pass by pass. The first pass runs -10, -5 and 0 dBm for the small-signal gain and
12, 18 and 24 dBm. After each pass the deck calls ``python3 -m measure.compression --plan``, which
reads the runs so far and writes the next pass as an ngspice script: the top is raised by 6 dB, up to
30 dBm, while P1dB or a stress limit is unreached, and the 1 dB steps either side of the estimate are
added for each figure that lies between runs more than 1 dB apart. Every figure is then interpolated
between two runs on the same 1 dB grid as the former full sweep (26 runs from -10 to 30 dBm), so it is
the figure that the full sweep would give. A figure that is not reached by 30 dBm is printed as a bound
at 30 dBm, as before. The post script fails on a sweep that is not complete, that is when a figure is
left between runs more than 1 dB apart, a bound stands below 30 dBm, or a run of the first pass is
missing. At tt and at slow_cold the plan took 10 and 9 runs in three passes.

Runs were also moved from a 1 ps to a 2 ps maximum step (50 points a period) and to the KLU solver. At
18 and 23 dBm at tt the 2 ps step moved the output power by less than 0.001 dB, the forward bias by
0.2 mV and the oxide peak by 3.6 mV (0.01 dB of input power). KLU moved them by less than 0.001 dB and
0.1 mV. Old bench (26 runs at 1 ps) against the new one (``signoff sim signoff/tr_switch.toml
compression``), in dBm:

=========  ====================  ==============  ===========  ==============
Corner     Bench                 P1dB            Junction     Oxide, rated
=========  ====================  ==============  ===========  ==============
tt         full sweep, 1 ps      22.14           22.16        18.66
tt         planned, 2 ps, KLU    22.16           22.16        18.68
slow_cold  full sweep, 1 ps      18.49           21.34        18.36
slow_cold  planned, 2 ps, KLU    18.52           21.34        18.37
=========  ====================  ==============  ===========  ==============

The rated power (p_max_in_dbm) is the oxide figure at both corners. The planned sweep on the stored
runs of the full sweep, with no new simulation, gave exactly the full sweep's four figures at both
corners, so the differences above come from the step alone.

Finer step of the sequence bench
--------------------------------

``make sequence-fine`` repeats the sequence bench at a 2 ps maximum step. At tt, on the re-sized
schematic, the 5 ps run of CI and the 2 ps run of the same deck gave 14.828 and 14.799 ns to receive,
13.576 and 13.551 ns to transmit, and 0.0959 and 0.0956 dB 20 ns after loopback to transmit, with every
mode doing its job in both.

* **The 1 ps run stops.** Four runs at 1 ps ended with "timestep too small" on the vdd_logic branch, with
  a step of 1.25e-24 s. With the cosimulation's output delay at 1 ns the stop was at 288.6 ns, where the
  break edge into loopback reaches the circuit. With that delay moved by a few picoseconds the run passed
  288.6 ns and stopped at 340.100 ns, the end of a mode pin's ramp, where a bridge event also falls. Both
  stops lie where a logic event meets an analog breakpoint, and nothing changes in the circuit there.
  The cosimulation cannot take back a time step, so a step cut after it has advanced cannot be redone.
  What makes the Newton iteration fail at that point inside ngspice was not traced further.
* **Hidden output delay.** d_cosim adds 1 ns to every sequencer output by default, which the bench did
  not say. It is now the parameter cosim_delay. The mode-pin latency read from the bench includes this
  1 ns, which the chip does not have.

Bench time
----------

CI runs the benches in parallel on a shared machine, and on a clean clone compression and sequence at
slow_cold passed their 30 minute limits beside other simulations. Every bench must finish within a third
of its limit, so that a machine twice as slow still passes. Wall times of ``signoff sim -j 1
signoff/tr_switch.toml BENCH --corner CORNER`` on 8 cores, on a machine that other simulations
loaded to 4 to 6 (load average). Loaded means that one more simulation of ours ran beside it.

============  =========  ===============  ===============
Bench         Corner     Before           After
============  =========  ===============  ===============
compression   tt         803 s, loaded    83 s, loaded
compression   slow_cold  1387 s, loaded   92 s, loaded
sequence      tt         1017 s, alone    441 s, alone
sequence      tt                          445 s, loaded
sequence      slow_cold  1515 s, loaded   427 s, loaded
idle_current  tt                          209 s, loaded
powerup       tt                          about 140 s a run
============  =========  ===============  ===============

Compression gains from the planned sweep (10 runs in place of 26), the 2 ps step and the KLU solver.
The sequence bench spent about 95% of its time in the main 461 ns transient, which the 5 ps maximum
step holds at 92,000 time points with about 2.1 Newton iterations each; the two reference runs took
8 to 15 s each. On a 60 ns probe of the deck at tt the default solver spent 49 s of 99 s factoring the
matrix and 39 s loading it, and KLU took the same probe to 37.5 s, with the same time points and
iterations. Most of what remains is the evaluation of the PSP devices, which only fewer time points
would cut. Today's bench against the KLU bench:

=========  ==========  ==========  ===========  ===========  =============
Corner     Bench       To receive  To transmit  Modes        Loopback (dB)
=========  ==========  ==========  ===========  ===========  =============
tt         default     8.3071 ns   8.0248 ns    2            0.0370
tt         KLU         8.2885 ns   8.0133 ns    2            0.0366
slow_cold  default     10.498 ns   9.881 ns     2            0.0563
slow_cold  KLU         10.485 ns   9.869 ns     2            0.0560
=========  ==========  ==========  ===========  ===========  =============

The gate stress figure is the same in both (3.360 and 3.023 V). The 5 ps step is unchanged, and
``make sequence-fine`` was not run again on KLU. A probe with KLU at an 8 ps step (``--at tmax=8p``, the
two corners run side by side) gave 8.296 / 8.006 ns at tt and 10.491 / 9.854 ns at slow_cold, within
0.03 ns of the 5 ps runs with the same modes, but took 371 s at each corner, only about 15% less,
because the step is then cut by the solver's error control as often as by the limit. It was not taken
in, since it gains little and was shown at two corners only.

``make typical`` now runs each bench as a ``signoff sim`` of its own, four at a time on two cores each,
longest first, and prints a line as each starts and ends. The powerup time is 1534 s, loaded,
shared by the typical run and its 10 mismatch samples, one after another. The time of
``make typical`` is that of the sequence bench at tt,
about 7.5 minutes, which is over the 5 minutes aimed at. The sequence bench at tt alone is also over
5 minutes, so it still needs fewer time points (a longer step outside the fitted windows, or a shorter
schedule) with its agreement shown.

Times on a clean clone, with nothing else running on the 8 cores: ``make typical`` on a clone of commit
d09bb15, with the system's python3 first in PATH and an empty HOME, took 311 s, build included, and
gave every row a value; the sequence bench at tt took 286 s of it and the burst case 195 s. ``.ci/run``
on a clone of commit 87d9b77 under the same conditions passed in 1039 s (sign-off of tr_switch: rows 693
s, faults 198 s). Each bench's longest run in that sign-off: sequence 253 s, sequence_burst 167 s,
idle_current 202 s, powerup 170 s (slow_cold; 11 runs at tt of 123 to 148 s), model 161 s against its
10-minute limit, compression 83 s, sequencer_flow 52 s. Every bench stays under a third of its limit.
The run before it, on commit d09bb15, failed: the model bench at slow_cold passed its 10 minutes in the
switching transient (see the failures below), and CI took 1438 s.

* **Model switching run stalled at slow_cold.** With the bias regulator in the core, the model bench's
  switching transient at slow_cold ran over six minutes on ngspice's own solver, and the bench passed
  its 10-minute limit. The same deck on KLU took 25 s. The model's transients now run on KLU; the model
  figures at tt and slow_cold were the same to the printed digit (``signoff sim -j 2
  signoff/tr_switch.toml model --corner tt,slow_cold``).
* **A sourced file replaced the circuit.** The first planned deck wrote each pass as a deck with a
  control section and read it with ``source``, which loaded it as a new, empty circuit, so the following
  runs simulated nothing. A file whose first line is ``*ng_script`` is run as a script, and the plan is
  now written that way. A missing plan file stops the run with an ngspice error.
* **Loop variable in a file name, again.** ``plan_$pass.sp`` was read as the variable ``pass.sp``. It is
  written ``plan_{$pass}.sp``.
* **make typical failed on missed rows.** ``signoff sim`` exits 1 when a row is missed as well as when a
  run fails, and a new user read the ``make: *** Error 1`` after the table, with no output for 15
  minutes before it, as a broken build. The target now ignores that status, prints the table that
  signoff wrote with missed rows in capitals, and fails only on a row that signoff marks "not measured"
  or on a bench that wrote no table.
* **Singular matrix warning.** Both solvers warn of a singular matrix at one node of the extracted core
  before gmin stepping in the sequence bench's operating point (KLU at net_n7_3_n19_54, the default
  solver at the RX series gate). The operating point then converges, and the figures agree.
* **System Python refused pip.** On a machine whose python3 is the Debian system Python, .ci/run stopped
  at once: pytest was missing and pip refuses to install into an externally managed Python (PEP 668).
  ``make venv`` now makes build/venv with the system's packages visible and installs what is missing
  there, ``make test`` runs pytest from it, and .ci/run puts it first in PATH, so that the sign-off's
  measurements run in it too, and installs python3-venv where the venv module is missing.
* **Older Icarus first in PATH.** ``make typical`` on a clean clone with /usr/bin put first in PATH (to
  reach the system Python) gave the sequence and burst benches no value: /usr/bin holds Icarus Verilog
  12, and ngspice's d_cosim, whose vvp runtime is 13, refused its output ("VVP input file 12.0 can not be
  run with run time version 13.0"). The cosimulation build now fails at once, naming the iverilog it
  found, when that is not version 13. The system Python is tested with only python3 put first in PATH.

In the sign-off run
~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tr_switch.toml`` on the finger-form core (work tree of commit 96b2d91, 8 cores,
nothing else running beside it) took 20 min 31 s: 1040 s for the rows and 190 s for the faults. The
longest run of each bench, from the times of its run folder's files (the log gives no time a run):

==============  ======  =========  ========  ========
Bench           tt      slow_cold  slow_hot  fast_hot
==============  ======  =========  ========  ========
sequence        551 s   591 s      575 s     590 s
model           211 s   284 s      187 s     278 s
powerup         208 s   306 s      156 s     164 s
compression     182 s   186 s      188 s     149 s
idle_current    215 s
sparams_*       4 s     3 s        2 s       3 s
==============  ======  =========  ========  ========

Every run is under 10 minutes, a third of the 30-minute limit of sequence and of the 30-minute default,
but sequence has under 10% of margin there, and the run as a whole does not meet the 20 minutes aimed at
for CI: four sequence runs of about 10 minutes and eleven powerup runs at tt (the nominal and its 10
samples) of about 3 minutes each keep the 8 cores full. Both stand in signoff/pending.

In the first CI run on a fresh clone of the same sources (commit f73caa2, 1366 s in all) the sequence
runs took 569 to 628 s, over the third of their limit at tt and slow_hot. The run now ends at 410 ns,
after the last transmit window, instead of 461 ns: the last step, back to isolate, judged no mode that
the first isolate window does not, and moved no row. Its figures, from the main run of that CI, cut at
410 ns, equalled those of the whole run at all four corners, and ``signoff sim signoff/tr_switch.toml
sequence --corner tt,slow_cold -j 2`` with the shorter run gave the same figures to the printed digit
(9.7987 / 8.9604 ns at tt, 12.733 / 10.855 ns at slow_cold) in 5 min 19 s for both.
CI on a fresh clone of the commit that made this change (5223117, empty HOME) then passed in 1415 s,
with every figure of the sign-off of tr_switch equal to that of the run above and the sequence runs at
500 to 527 s. ``make typical`` in that clone, with its layout and netlists already built, then took
6 min 15 s (sequence 374 s, the other benches in its shadow), printed every row at tt with its status,
marked the 7 missed rows and exited 0. Both times still miss their aims (20 and 5 minutes), and both
stand in signoff/pending.

Loss on the extracted core
--------------------------

Every bench of both configurations simulates the drawn core from its extraction, with estimated loads
for the routes outside it (12 fF a port route, 10 fF a gate route). The insertion loss rows, at most
3.0 dB, are missed there. Attempts, on the extraction, worst of transmit and receive at 1 / 50 pH (each
from ``signoff sim`` of sparams_transmit and sparams_receive unless stated):

1. First drawing, matches tuned on the schematic: 6.45 / 7.40 dB at tt and 6.97 / 7.75 dB at slow_hot,
   return loss 5 to 6 dB.
2. Second drawing (Metal1 finger strips, poly gate bars, Metal2 buses), same matches: 4.85 / 5.68 dB at
   tt.
3. Matches tuned again on the second drawing (grid, then coordinate descent over both matches at tt,
   slow_hot and fast_hot in a private copy that reproduced ``signoff sim`` to 0.01 dB): 3.63 / 3.66 dB at
   tt and 4.37 / 4.32 dB at slow_hot. TX and RX now take a 0.36 pF port shunt and 0.650 nH, ANT 0.30 pF
   and 0.601 nH. The loss optimum is flat within 0.1 dB there.

What is left, from probe runs of the private copy at slow_hot on the second drawing:

* With every wiring capacitance of the extraction removed and the schematic's matches, loss is 2.98 /
  2.93 dB, so the devices as drawn agree with the schematic and the rest is wiring.
* The gate nets between each gate resistor and its device carry about 92 fF (series) and 85 fF (shunt)
  to vss. Alone they cost about 0.5 dB, because the gate of an on series device must follow the RF swing
  through its resistor.
* With lossless inductors (Q = 100) the first re-tuned match lost about 2.2 dB less: the node capacitance
  sets a large circulating current in the Q = 10 inductors.
* The ant_node to tx_node coupling across each series device (46 fF) moves loopback at slow_hot with
  1 pH from -31.3 to -25.6 dB when removed, and isolation from 25.9 to 28.9 dB.
* Turning the DC block's bottom plate toward the node saved 0.025 dB, and moving the block to the node
  side cost 0.5 dB.

4. Narrower poly gate bars (0.13 um at the minimum spacing from the diffusion, in a private clone): the
   gate nets lost 17 fF each and loss fell by 0.045 dB, to 4.33 / 4.28 dB at slow_hot. DRC and LVS
   passed. Not taken into this run, because 0.045 dB does not change any row and the settle rows were not
   run with it. Removing every gate-to-vss capacitance in a probe gave 4.07 dB at slow_hot, but isolation
   fell to 24.7 dB, since that capacitance helps the off devices.

The halved gate resistors and the 3.9 kohm chokes that the settle rows needed (Switching on the
extracted core, item 3) cost about 0.1 dB more at every corner; the figures of the README come from the
run with them.

Loopback on the extracted core
------------------------------

On the schematic the attenuator, a 285 ohm series arm with nearly open shunt arms, held the loopback gain
inside -24 to -16 dB at every corner, return and ANT load (-23.6 to -16.5 dB with 10 samples). On the
extraction it is met with 50 pH of return and at tt and fast_hot, but with 1 pH it is -31.3 dB at slow_hot
(ANT at 50 ohm), -24.6 dB at slow_hot (ANT open) and -25.1 dB at slow_cold. The leak through the off
series devices, now with 46 fF of drawn coupling across each, arrives nearly out of phase with the loop
path, and a 50 pH return adds a leak that lifts the sum. Attempts, on the extraction:

1. Matches tuned with a heavy weight on loopback (first drawing): loss rose to 5.65 / 4.99 dB at slow_hot
   before the gain came inside, and the search was stopped.
2. Matches tuned with a weight of 0.3 on loopback (second drawing): 1.7 dB of loopback gain at slow_hot
   cost 0.28 dB of loss (4.28 to 4.56 dB at 1 pH), still outside the window.
3. Drawing changes in a private clone: a 0.5 um gap above each row moved loopback 0.45 dB further out; a
   0.8 um gap below it cut the coupling across the series device by 3.1 fF and added 11 to 15 fF to vss;
   the narrower gate bars moved it from -31.26 to -31.12 dB.

The attenuator itself was not changed on the extraction, and the leak path's coupling is set by the
finger contacts of the series devices (79 aF a finger).

Switching on the extracted core
-------------------------------

The sequence bench on the extraction, in the sign-off run at commit 82701e0, gives 17.4 / 16.5 ns to receive
/ transmit at tt and 14.8 / 14.3 ns at fast_hot, but 24.0 / 21.0 ns at slow_cold, and at slow_hot the loss
is not within 0.1 dB of its 4.33 dB final by the end of its window, so the settle rows have no value
there. On the schematic the same DC blocks settled in 19.1 / 18.1 ns at slow_hot. The matches now carry
the extracted node capacitance with smaller inductors. Attempts on the extraction, each a ``signoff sim``
of the sequence bench in a private clone with more 6.9 pF RF MIMs in every DC block and the matches not
tuned again, settle to receive / transmit:

1. 20.7 pF blocks: 20.7 / 19.0 ns at slow_cold, no value at slow_hot; loss at slow_hot 4.51 / 4.31 dB.
2. 27.6 pF blocks: 19.5 / 18.0 ns at slow_cold, 24.8 / 21.8 ns at slow_hot; loss at slow_hot 4.70 /
   4.34 dB.

Neither was taken in. Larger blocks shorten the tail at slow_cold but not enough at slow_hot, and they
cost loss, so the tail is not only the DC blocks' charge.

3. **Cause, and the fix taken in.** The RF-node levels of the slow_hot run, written from a copy of its
   deck, show two tails behind each make edge. The gate of the device that turns on approaches vdd with
   the time constant of its rppd (2.8 kohm) and its gate capacitance, about 4 ns, and is still 11 mV short
   22 ns after the make edge. And the nodes of the through path sit 25 to 40 mV above the bias: the
   channel charge drawn by the device that turns on, and the charge of the one that turns off, do not
   cancel on every node, and what is left decays through the 22 kohm rhigh chokes with the DC blocks, in
   about 300 ns. The loss at slow_hot is sensitive to both: a current forced into ant_node and rx_node of
   the receive reference that raised every node by 245 mV raised the loss by 1.57 dB (6.4 dB/V). In
   private copies of the extracted netlist at slow_hot: chokes of 2.22 um alone moved the loss by under
   0.03 dB at any time; chokes of 1.11 um alone settled in 27.8 / 23.9 ns; the gate resistors halved
   alone made the edge fast but left a 0.12 dB step above the final loss; chokes of 2.22 um with 20.7 pF
   blocks settled in 25.3 / 22.5 ns; chokes of 1.11 um with the gate resistors halved settled in 17.4 /
   14.5 ns. (Resistances here are the kit's typical values.) So the series and TX/RX
   shunt gate resistors are now 5.23 and 5.655 um (1.4 and 1.5 kohm, 1.9 ns), and the chokes of the RF
   nodes and shunt returns 1.11 um (3.9 kohm, 55 ns with the DC blocks); the loopback chokes and the ANT
   shunt's gate resistor are unchanged. Cost: 0.12 dB more loss at slow_hot (4.37 to 4.50 dB at 1 pH,
   sparams_transmit on the copy). The sequence bench on the redrawn, re-extracted core (``signoff sim``
   at the four corners, before the sign-off run of the README) settles to receive / transmit in 9.5 /
   9.2 ns at tt, 12.1 / 11.3 ns at slow_cold, 17.4 / 14.6 ns at slow_hot and 8.3 / 8.0 ns at fast_hot.

Switching in the finger form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run above, the sequence bench settled to receive / transmit in 9.8 / 9.0 ns at tt,
12.7 / 10.9 ns at slow_cold and 8.5 / 8.0 ns at fast_hot. At slow_hot it gave no value: the ANT-RX loss
after the switch from transmit to receive levels off at 5.55 to 5.56 dB and falls by under 0.01 dB over
the rest of its 64 ns window, while the reference run, which starts from the operating point of
receive, gives 5.45 dB. Transmit levels off at 5.16 to 5.19 dB against its reference's 5.08 dB, just
inside the 0.1 dB. (Loss read here by the bench's own fit every 2 ns of window start, from the run's
files.) The offset is taken to be the slow tail of the node levels that the switching charge leaves,
recorded above for the merged form (item 3), which the junctions of the finger form turn into more
loss; it was not traced further in that run. The next section traces it to the bias network and
mends it.


Settling offset at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make settle-dwell`` (benches/settle_dwell.sp, measure/settle_dwell.py, records/settling.toml) runs the
switch from transmit to receive at slow_hot and then dwells for 5 us. The tone is gated on only in short
windows, so the step grows between them, and each window is fitted as the sequence bench fits its loss;
its 100 ps largest step moves the receive reference by 0.004 dB (5.4438 against 5.4477 dB at 5 ps). On
today's core (``signoff sim -j 1 records/settling.toml settle_dwell --corner slow_hot``, extracted, 5 min
13 s) the loss still sits 0.030 dB above the reference 5 us after the make edge, and the levels tell why.
The switch from reset to isolate turns on 1070 um of shunts and lifts tx_node and rx_node by 24.6 mV,
and the make edge into transmit adds 33 mV on tx_node and ant_node. That net charge lifts the whole bias
network (52 pF on bias and about 125 pF behind the chokes), and only the divider and the sub-threshold
start-up follower bring it down, with a time constant of about 9 us (bias 10.56 mV high at 1 us, 6.82
mV at 5 us). The reference is right: the main run's loss moves towards it as the levels fall.

Worked out before anything was built, for about 180 pF and 2 pC of net charge: a complementary follower
needs about 1.8 mS, some 80 uA at rest, to settle in 100 ns; more bypass needs about 500 pF in all
(0.21 mm2 of MIM against the core's 0.18 mm2) for a 4 mV offset; balancing the charge needs the gate
drives, which lie outside the divider. An error amplifier fits. The bias divider now holds a regulator
(xschem/bias_divider.sch, drawn in layout/rf_core.tcl inside the same outline): a mid-rail reference of
its own (two 1 Mohm rhigh with a 1.4 pF bypass), a pMOS input pair on a 4 uA tail into an nMOS mirror
whose two nodes are joined by 3.9 Mohm, and an 8 uA nMOS sink against an 8 uA pMOS source on bias. Its
output resistance is 0.36, 0.53, 0.43 and 0.31 kohm at tt, slow_hot, slow_cold and fast_hot, and it is
stable on the 52 pF at all four corners (peaking at most 1.3 times, no undershoot).

==========  ============  ============  =============  ================  ==========  =============
After make  Before: loss  Before: bias  Before:        Regulator:        Regulator:  Regulator:
(ns)        offset (dB)   (mV)          ant_node (mV)  loss offset (dB)  bias (mV)   ant_node (mV)
==========  ============  ============  =============  ================  ==========  =============
10          +0.229        9.50          25.85          +0.198            -0.20       21.31
20          +0.108        10.73         24.21          +0.079            0.87        19.02
99          +0.071        12.56         16.58          +0.031            1.57        7.79
249         +0.054        11.85         13.00          +0.005            0.13        1.67
999         +0.046        10.56         11.16          -0.000            -0.09       0.37
4999        +0.030        6.82          7.38           +0.000            -0.06       0.41
==========  ============  ============  =============  ================  ==========  =============

Levels are offsets from the receive operating point (1.50013 V on today's core, 1.48414 V with the
regulator, which now holds bias at vdd/2 where the follower's leakage held it 16 mV above), and the
offset is the loss against the receive reference (5.4438 and 5.3855 dB). The regulator run is
build/runs/settling/dwell-slow_hot-regulator on the final layout.

With the regulator the sequence bench at slow_hot gives 14.47 ns into receive and 11.69 ns into
transmit, where it gave no value before (``signoff sim -j 1 signoff/tr_switch.toml sequence --corner
slow_hot``, extracted, 5 min 8 s, in the work tree of this change). The same run with today's core sat
0.112 dB high at 19 ns. The other rows moved by little at slow_hot (sparams_transmit: loss 5.74 / 5.39 dB
against 5.78 / 5.45 dB, isolation 34.0 / 28.0 dB against 33.9 / 28.1 dB). The regulator costs 15.7 uA of
quiescent current: idle_current at tt rose from 16.6 to 32.3 uA (limit 50 uA).

``signoff run signoff/rf_core.toml`` on the redrawn core passes DRC and LVS, the layout fault is still
caught, and the core stays 671.2 by 269.2 um.

Burst before the switch
~~~~~~~~~~~~~~~~~~~~~~~

benches/sequence_burst.sp (post measure/burst_settle.py) drives a 20 dBm burst of available power into TX
in transmit, ends it at the mode-pin change to receive, and measures the ANT-RX loss after the make edge
against a receive reference from the same deck. It runs 170 ns, at every corner in the sign-off, and the
project row burst_settle_to_receive holds it within 20 ns. At slow_cold (``signoff sim -j 1
signoff/tr_switch.toml sequence_burst --corner slow_cold``, extracted) it settled in 12.19 ns on the core
before the regulator (0.073 dB at 20 ns, 2 min 18 s) and in 11.34 ns with it (0.059 dB, 2 min 54 s). The
isolated core will run it again, with its bodies pumped by the burst.

Failures met on the way:

* **Regulator too weak at first.** With a 1 uA tail and a 5 uA sink the resistor between the mirror nodes
  halved the first stage's gain, the output resistance came to 4.1 kohm, and 9 mV was left 150 ns after
  a 1.8 pC step. A 4 uA tail, 8 uA sink and source and a 3.9 Mohm load fixed it.
* **Dwell fit refused a window.** The window where the tone ramps off carried a 15 ps step. A window is
  fitted only where the source reaches its full peak at both ends.
* **Regulator shorted in LVS.** The vdd riser on Metal4 crossed the Metal4 signal lines. vdd now climbs
  on Metal3 through the lines, and the lines step down as their risers step right.
* **Metal2 notches at the gate ties.** The generator's gate pads stop 0.05 um from a tie, and full-length
  source and drain Metal2 sat 0.1 um from the gate bars. The ties cover the end gate pad, and source and
  drain Metal2 covers half of each finger (80% on the pair).

Return sweep
------------

``make return-sweep`` on the extracted core at commit 82701e0 (the run of the README), ANT at 50 ohm for
loopback, worst loss from 9 to 11 GHz, tt / slow_hot:

===========  ==============  ==============  ================
Return       Loss (dB)       Isolation (dB)  Loopback (dB)
===========  ==============  ==============  ================
1 pH         3.63 / 4.37     29.3 / 25.9     -23.5 / -31.3
25 pH        3.56 / 4.21     32.4 / 28.1     -20.7 / -24.2
50 pH        3.66 / 4.32     34.7 / 29.2     -18.0 / -19.7
100 pH       4.50 / 4.98     28.3 / 24.9     -14.3 / -14.6
200 pH       7.71 / 7.90     21.3 / 18.5     -11.1 / -10.4
===========  ==============  ==============  ================

From 100 pH on, loss, isolation (slow_hot) and loopback miss their rows, and at 200 pH return loss at ANT
falls to 9.5 dB at tt. The return up to 50 pH costs little loss and lifts isolation, and it moves the
loopback gain by 5 to 12 dB, which is why the loopback rows hold at both ends of that range.

Crossings
---------

``make crossings`` on the extracted core in the work tree after commit d5a6911 (halved gate resistors,
3.9 kohm chokes), once, outside CI. The crossings are those of records/crossings.toml: slow_cold_high
(ss, 3.63 V, 1.32 V, -20 C, wcs passives), fast_hot_low (ff, 2.97 V, 1.08 V, 85 C, bcs), slow_bcs (ss,
2.97 V, 1.08 V, 85 C, bcs), fast_wcs (ff, 3.63 V, 1.32 V, 85 C, wcs) and split_supply (sf, 3.63 V with
1.08 V, -20 C). Slow and cold at low supply is the slow_cold corner of CI. Loss is the worst of transmit
and receive; each cell gives 1 pH / 50 pH.

========================  ==============  ==============  ==============  ==============  ==============
Figure                    slow_cold_high  fast_hot_low    slow_bcs        fast_wcs        split_supply
========================  ==============  ==============  ==============  ==============  ==============
Loss (dB)                 3.64 / 3.50     4.03 / 4.21     4.46 / 4.65     3.81 / 3.65     3.51 / 3.52
Isolation (dB)            31.3 / 31.1     27.6 / 38.4     25.7 / 34.8     30.0 / 31.0     31.6 / 35.6
Worst return loss (dB)    13.3 / 14.4     12.6 / 10.8     11.8 / 10.3     13.2 / 14.1     15.2 / 12.8
Loopback, ANT 50 ohm      -22.6 / -17.6   -25.5 / -19.0   -29.8 / -20.0   -23.8 / -17.9   -21.9 / -17.6
Loopback, ANT open        -21.1 / -17.4   -22.9 / -18.8   -24.6 / -19.6   -21.8 / -17.6   -20.7 / -17.5
Gates defined (of 7)      7               7               7               7               7
Bias at release (%)       99.33           99.96           99.93           99.70           99.68
========================  ==============  ==============  ==============  ==============  ==============

The powerup rows come from ``signoff sim records/crossings.toml powerup --samples 0`` at commit 8c5a9b4
(trtol=1), extracted, with slow_cold_high alone (4 min 1 s) and the other four in one call with -j 1 (9 min
11 s for the four), each beside one other simulation. Every crossing holds all seven gates, with bias at
99.68 to 99.96% of its final value at the release; fast_hot_low and slow_bcs give the same share as
before the change of trtol within 0.01%.

* **Loss and loopback.** The crossings miss the same rows as the corners of CI, and slow_bcs is the worst
  loss of all (4.65 dB at 50 pH) and its loopback with 1 pH the lowest (-29.8 dB). Both are listed in
  signoff/pending under their rows.
* **Return loss at slow_bcs.** ANT return loss is 10.26 dB with 50 pH, 0.26 dB over its limit. Before
  the change of the gate resistors and chokes it was 10.02 dB (run at commit 82701e0).
* **Powerup at slow_cold_high stopped at the bench's 50 ns step.** The bench stopped at 24.3 us (4.35 us
  before the change of the gate resistors and chokes) with a timestep too small on vss of the copy that
  ramps vdd first, while its vdd_logic ramps. Copies of the run with maxord=2, with gmin=1e-10 or with
  itl4=100 stopped at the same time. A largest step of 5 ns ran through but would take CI's powerup
  runs from about 4 to about 15 minutes each, and CI's run at slow_cold once stopped at 5.04 us when the
  same 50 ns step was given through a parameter, so the run was sensitive to its step sequence (the
  50 pH return damped by 100 ohm makes vss a node with a 0.5 ps time constant). With trtol=1 in place of
  ngspice's default of 7 the run keeps the 50 ns step and runs through. ``signoff sim
  records/crossings.toml powerup --corner slow_cold_high --samples 0`` at commit 8c5a9b4, extracted:
  7 gates defined, bias 99.33% of its 1.825 V final value at the release, RF nodes 1.813 to 1.823 V,
  4 min 1 s of wall time with one other simulation beside it. The 5 ns run gave the same 99.33%.
* **Level-shifter oxide.** The level-shifter devices see 3.63 V at every 3.63 V crossing, as at fast_hot.

Behavioural model
-----------------

The model (model/tr_switch_model.sv) takes its per-mode S21 at 10 GHz from the cascade of block
two-ports cut at tx_node, ant_node and rx_node: both port matches, and the core block (core, wires,
level shifters) in each mode and path with the node off the path ended by its match into 50 ohm. Block
and whole-switch runs use a 1 pH return. P1dB and the switching response come from transients of the
whole switch at the 50 pH, 100 ohm damped return of the compression and sequence benches. First runs of
the model bench (``signoff sim`` at each corner, on the extracted core with the 3.9 kohm chokes):

=========  ====================  ================  ==========  ==========  ================
Corner     Model IL ANT-TX (dB)  Transistors (dB)  Error (dB)  P1dB (dBm)  Delay / tau (ns)
=========  ====================  ================  ==========  ==========  ================
tt         3.524                 3.514             0.010       26.83       0.52 / 1.81
slow_cold  3.681                 3.669             0.013       25.02       1.43 / 1.97
slow_hot   4.292                 4.278             0.014       25.57       1.64 / 2.30
fast_hot   3.526                 3.517             0.008       28.03       0.04 / 1.71
=========  ====================  ================  ==========  ==========  ================

* The cascade misses the deep isolation path TX-RX in isolate by 4.6 dB at tt (-45.6 dB against
  -50.1 dB), because each block run has its own return while the whole switch shares one. With no
  return inductance both give -49.56 dB. Through paths agree within 0.014 dB.
* Delay and time constant put the model's 1 dB and 0.1 dB entries at the simulated times after one make
  edge, from receive through 10 ns of dead time, starting from a settled operating point. The simulated
  response starts about 2 ns after the edge and is steeper than first order. The model settles in about
  7 ns at tt, sooner than the sequence bench, whose nodes carry the charge of earlier changes, so frame
  records through the model understate settling.
* In the break (every enable low) the transistors pass TX-ANT at about 12 dB of loss at tt, while the
  model gives isolate's 24 dB.

Failures met:

* **Operating point of one large deck.** One deck holding all twelve core copies did not finish its
  operating point within the 10 minute limit. Each block now has a deck of its own, at 0.7 s each.
* **Enables at time zero.** The model missed enables set at time zero, because its response waited on an
  event that raced with the bench, and the compression record read isolate's loss. The response now
  waits on the level (mode against target).
* **Icarus warnings.** always_comb on real outputs drew warnings. The outputs are now continuous
  assignments, with the 1 dB amplitude as a localparam.
* **Return in the transients.** With a 1 pH return in the transients, P1dB at tt read 27.18 dBm against
  26.83 dBm at the compression bench's return. The transients now take that bench's 50 pH damped by
  100 ohm.

Model records at tt (``make model-frame``, ``make model-compression``, 2026-12-24) at the model's default
parameters, which are those of the model bench's tt run of 2026-12-24 (``signoff sim
signoff/tr_switch.toml model --corner tt``) on the extracted core of commit 555e973: loss ANT-TX 2.002 dB
against 2.002 dB for the whole switch on transistors, P1dB 18.62 dBm, delay 0.03 ns, time constant
1.98 ns. Radar frame, losses in dB at each window's end; settled is counted from the mode-pin change to
the last 0.1 ns sample outside 0.1 dB of the window-end loss of the through path:

==============  =========  ============  ======  ======  ======
Window          Busy (ns)  Settled (ns)  TX-ANT  ANT-RX  TX-RX
==============  =========  ============  ======  ======  ======
isolate         0          0             26.51   26.93   53.91
transmit (x4)   22.5       31.3          2.00    31.83   33.52
receive (x4)    22.5       31.3          31.43   2.02    33.12
loopback        22.5       31.4          25.58   25.94   17.95
isolate         22.5       17.0          26.51   26.93   53.91
==============  =========  ============  ======  ======  ======

Compression ANT-TX in transmit at 10 GHz, dB below small signal. The transistor row is the compression
bench at tt (``signoff sim signoff/tr_switch.toml compression --corner tt``, 2026-12-24, the same
extracted core, 20 ns runs at the 50 pH damped return), each run's gain against that of its -10 dBm
run; a dash where it has no run:

===========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Pin (dBm)    -10    0      12     14     15     16     17     18     20     24
===========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Model        0.001  0.015  0.232  0.364  0.454  0.567  0.705  0.875  1.334  2.910
Transistors  0      0.005  0.098  0.160  0.206  0.265  0.460  1.081  -      8.781
===========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

* The tanh compresses more softly than the switch. Up to 17 dBm the model overstates compression, by
  at most 0.30 dB (at 16 dBm). Above P1dB it understates it, by 0.21 dB at 18 dBm and 5.9 dB at 24 dBm.
* The model's P1dB (18.62 dBm) comes from the model bench's 3 ns runs, which leave the bodies' pumping
  out. The compression bench's 20 ns runs give 17.87 dBm at tt, so the model's P1dB is 0.75 dB high there.

Sequencer bench
---------------

The sequencer bench (``make sequencer-tb``, sign-off bench ``sequencer_tb``) runs the sequencer RTL
with the behavioural model in Icarus, with the mode pins moved asynchronously to the 200 MHz clock.
Monitors check break-before-make on every move of the enables (nine conflicting pairs written from the
mode table, every set within one mode, 10 ns from any fall to any rise), busy from the break to the
make edge, the make of the mode on the pins within 6 clocks, and each path's gain through the model
against the model's own parameters once settled. The reset test of ``make test-rtl`` runs in the same
bench command, and its failed checks count in ``failures`` too. Nine RTL slips were tried on copies,
among them a one-cycle dead time, a break that keeps the RX shunt, a three-flop synchroniser and
swapped transmit and receive patterns, and each failed between 95 and 16662 checks; the break that
masks with the old target is kept as the planted fault fault_logic.

* **Hang on a sequencer that never raises busy.** The bench waited on ``@(posedge busy)`` for the
  reset-in-the-break case. The wait is now bounded by the synchroniser delay, so such a sequencer fails
  checks instead of stopping at the time limit.
* **Icarus 13.** It rejected ``before`` as a variable name (a SystemVerilog keyword), has no run-time
  ``string.substr()``, and rejected a ternary of a string literal and a string. The bench avoids all
  three.

Sequencer layout
----------------

The sequencer runs through the stock OpenROAD flow for ihp-sg13g2 (``make flow``, or the
``sequencer_flow`` bench) with the kit's slow and fast Liberty as the flow's two corners. The routed
layout is then timed one corner at a time, with that corner's Liberty alone, a 5% derate on cells and
nets, and OpenRCX parasitics scaled 11% up (slow) and 11% down (fast). The enables are loaded with
150 fF each, the level shifter's input gate and its inverter before the route. ``route_violations`` is
the detailed router's count after its last iteration plus the antenna violations of the final layout;
it does not cover the fill cells, which go in after routing. First run of ``flow/run.sh`` (53 s on 2
cores): 97 cells (1602 um2) in a 3320 um2 core.

=====================  ========  ========
Figure                 slow      fast
=====================  ========  ========
Setup slack (ns)       1.088     1.626
Hold slack (ns)        0.416     0.143
=====================  ========  ========

The worst setup path is the reset's recovery bound. The kit's minimal rule deck (the flow's ``make
drc``, run once, not in CI) reports 15 violations, all of them global or area density rules, which the
chip's fill must meet.

* **Power grid at 50% utilisation.** The grid failed (PDN-0185): a 52.3 um core is too narrow for the
  platform's TopMetal1 straps, so utilisation is 40% (a 58 um core).
* **Unconstrained inputs.** With set_max_delay alone, check_setup listed mode and rst_n as inputs without
  an input delay, and the mode synchroniser's first flops as unconstrained. A zero input delay now gives
  each bound a start, and the setup check is clean.

Isolated switch device
----------------------

Before the core takes the isolated form, one switch device was drawn on the kit's isolated p-well to prove
the flow. layout/iso_switch.tcl draws the cell iso_switch: 12 fingers of 4 um (48 um, l = 0.45 um) in one
row, drain and source buses on Metal2 and the gates joined by a poly bar as in rf_core, inside a p-well
tap ring (body), the kit's ``hvdeep_nwell_draw`` deep n-well with its n-well ring and tap (deep_nwell) and
a substrate ring (vss). All six ports are labelled on metal in the top cell. The cell is 25.4 by 25.5 um.
``signoff run signoff/iso_switch.toml`` passes: the kit's DRC deck finds nothing, LVS matches
xschem/iso_switch.sch (the device with body and deep_nwell as ports), and Magic's extraction puts the bulk
of every finger on the body net.

Magic extracts no isolbox, so the two well junctions stand in spice/iso_switch_wells.spice, the level
above the cell, as one kit isolbox with the drawn areas. Its w and l are the outer size of the n-well ring
(20.2 by 18.94 um, 382.6 um2). The generator's ring is 1.58 um wide where the model's default inner area
assumes 1.05 um, so the p-well inside the ring is given as drawn (aw = 268.9 um2, pw = 65.6 um).
``make well-areas`` (layout/well_areas.py, run by ``make test``) reads both areas from the GDS and fails
when an isolbox instance is more than 1% off; the tool row in signoff/pending says so.

Two-port at 10 GHz
~~~~~~~~~~~~~~~~~~

benches/iso_switch_twoport.sp holds drain and source at mid-rail and the gate through 20 kohm at vdd
(on) or 0 (off). The body is fed from mid-rail and the deep n-well from vdd, each through 20 kohm of
rhigh (0.5 by 6.08 um, 20.0 kohm at tt and 21.8 kohm at slow_hot). Ron is Re(-1/Y21), the capacitance
across is Im(-Y21)/omega and that to ground at the drain Im(Y11 + Y12)/omega. The plain device is the
same 12 fingers in the finger form (ng = 1, m = 12, the drawn junction areas) with its body at vss. The
figures come from ``make iso-switch-records`` at commit cf3d3f9 (build/records/iso_switch-schematic and
iso_switch-extracted, each ``signoff sim`` at tt and slow_hot). The extracted runs carry Magic's wiring
capacitance, and both runs carry the isolbox level. The plain device is a kit instance in the bench and
is the same in both runs.

=================================  ===========  ===========  ===========  ===========  ===========
Figure                             Isolated,    Isolated,    Isolated,    Isolated,    Plain,
                                   tt, sch.     tt, ext.     slow_hot,    slow_hot,    tt /
                                                             sch.         ext.         slow_hot
=================================  ===========  ===========  ===========  ===========  ===========
Ron, gate at vdd (ohm)             53.8         53.8         87.0         87.0         74.2 / 133.8
Off, drain to source (fF)          8.50         9.35         8.94         9.76         4.81 / 4.64
Off, drain to ground (fF)          8.58         9.45         8.80         9.70         13.2 / 14.3
Off, source to ground (fF)         9.11         10.08        9.38         10.38        14.2 / 15.3
Off, parallel R at drain (kohm)    16.3         21.3         16.1         20.7         10.9 / 9.6
=================================  ===========  ===========  ===========  ===========  ===========

* Ron falls by 28% at tt and 35% at slow_hot (2.58 against 3.56 kohm um at tt), because the source no
  longer sits a half supply above the body.
* Off, the capacitance to ground falls by a third, since the drain and source junctions now reach ground
  through the two well junctions in series. The capacitance across nearly doubles, because the same
  junctions now join drain and source through the floating body. For a series device that costs
  isolation, for a shunt it is its load on the node. The drawing adds about 0.85 fF across and 0.9 fF to
  ground.
* The well is large beside this device (382.6 um2 of footprint for 19.4 um2 of drain and source
  junction), so the well junctions hold the body partly at ground. A wider device in the same rings
  floats its body better.

Body drive
~~~~~~~~~~

A body fed from mid-rail holds the source/drain junctions of an off device at 0 V, so they forward-bias at
about 0.75 V of node swing. Each switch device's body therefore follows its gate. xschem/body_drive.sch
holds one 4 um / 0.45 um sg13_hv nMOS that passes the body level to the feed node while the device is on,
and one 1 um / 0.45 um nMOS that pulls the feed node to vss while it is off. They are gated by the level
shifter's out and its new complementary output out_b, so one of them is always off and no DC current
flows. The body is fed through 2.38 kohm of rhigh (1 by 1.5 um) from that node, and the deep n-well
through the same from vdd, so the drive owns every DC feed and iso_switch stays a bare device. The body
level comes from a tap of its own, xschem/body_tap.sch (two 556 kohm rhigh and 22.2 pF of cmim, 2.97 uA at
tt, 1.92 to 4.98 uA over the corners), so that the charge the bodies take at a mode change never reaches
the RF bias.

out_b comes from a new 0.5 / 1.25 um inverter on stage_1, in step with stage_2. The shifter's edges at
tt, schematic, from the buffer input to out at half supply: rise 767.9 ps before, 783.1 ps with the drive
loaded; fall 1516.4 ps before, 1535.4 ps after. idle_current at tt is unchanged at 16.606 uA and powerup
at tt unchanged within 0.14 mV (``signoff sim -j 1 signoff/tr_switch.toml idle_current powerup --corner
tt``, extracted core). The drive is not yet wired into the core. With seven drives the idle current at
tt comes to about 19.6 uA by addition (16.606 uA run, 2.97 uA of tap, 7 x 33 pA of drive leakage), not
from a run; with the bias regulator that joined the core later (32.3 uA in the sign-off run of commit
87d9b77) the same addition gives about 35.3 uA, against the 50 uA limit.

layout/iso_switch.tcl draws the drive as a cell of its own, body_drive (14.4 by 22.0 um, 325 um2,
beside the 655 um2 of iso_switch), and spice/iso_switch_wells.spice joins the device, its isolbox and
the drive in iso_switch_driven. ``signoff run signoff/iso_switch.toml`` passes DRC and LVS on both cells.

The figures below come from ``signoff sim -j 1 signoff/iso_switch.toml body_drive_twoport body_drive
--corner tt,slow_hot`` with and without ``--schematic`` (build/runs/drive/records-schematic and
records-extracted, the extracted runs on the extractions of both cells). The gate is driven through 20
kohm of rppd from a level shifter. All three feeds go through the drive's 2.38 kohm: held at the tap's
mid-rail, held at vss, and switched with the gate. Each cell gives schematic / extracted.

=================================  ===============  ===============  ===============  ===============
Figure at 10 GHz                   tt, body held    tt, body held    slow_hot, held   slow_hot, held
                                   at mid-rail      at vss           at mid-rail      at vss
=================================  ===============  ===============  ===============  ===============
Ron (ohm)                          53.96 / 53.97    74.16 / 74.18    87.39 / 87.39    133.17 / 133.23
Off, drain to source (fF)          7.85 / 8.70      7.28 / 7.97      8.25 / 9.09      7.48 / 8.18
Off, drain to ground (fF)          9.88 / 10.71     8.50 / 9.68      10.14 / 11.02    8.80 / 9.95
Off, parallel R at drain (kohm)    7.89 / 9.84      11.75 / 13.73    8.39 / 10.31     11.93 / 14.00
=================================  ===============  ===============  ===============  ===============

The switched drive gives the mid-rail Ron and the vss off figures at both corners, to the printed digit,
since it is the same circuit in each state. Body level after a gate edge, schematic / extracted, in mV
(after the on edge, the shortfall below the tap's level before the edge; after the off edge, the height
above vss):

=========  =============  ==============  ==============  ==============  ===============  ===============
Edge       tt, 5 ns       tt, 10 ns       tt, 20 ns       slow_hot, 5 ns  slow_hot, 10 ns  slow_hot, 20 ns
=========  =============  ==============  ==============  ==============  ===============  ===============
on         17.4 / 18.3    12.7 / 12.9     12.8 / 13.0     22.7 / 24.8     11.2 / 11.4      11.0 / 11.2
off        0.17 / 1.98    < 0.07 / 0.006  < 0.001         3.72 / 6.96     < 0.06 / 0.17    < 0.001
=========  =============  ==============  ==============  ==============  ===============  ===============

* At 10 and 20 ns the on-edge figure is the tap's own droop (13.4 to 16.0 mV), not the drive: the body
  follows the tap within 1 ns after 10 ns. The project rows body_drive_settled_on and
  body_drive_settled_off hold the 20 ns figures within 20 mV at every corner.
* Charge drawn from the tap: 0.286 / 0.293 pC at an on edge and 0.074 / 0.064 pC at an off edge at tt,
  0.271 / 0.276 and 0.060 / 0.051 pC at slow_hot. The off-edge charge is the short overlap of the pass
  device and the pull-down.
* DC current: on, -9.8 pA from the tap and 23 pA from vdd; off, 0.18 pA and 33 pA (tt); at slow_hot -8.5
  and 29 pA on, 1.7 and 38 pA off.
* Every drive settles well inside 20 ns, so the fallback of every body at vss was not needed. Not run: a
  200 um device through the drive leaf. A probe with an isolbox of four times the area, ideal gate edges
  and 2.6 kohm feeds at slow_hot left 18 mV (on) and 13 mV (off) at 20 ns, and 5.6 kohm feeds left 100
  and 95 mV, so the core keeps feeds of about 2.4 kohm.
* For the core, by hand and not simulated: 1.65 pC of body charge on 22.2 pF droops the tap by about 74
  mV, recovering in about 6 us, which costs the on devices about 2% of Ron.

Junctions against their own body
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compression bench takes each junction from a list of node and body pairs, which today's core fills
with vss, and measure/compression.py takes the forward bias as v(body) - v(node). The figures of today's
core did not move: p1db_in_dbm 21.015070, p_junction_dbm 22.110393 and p_oxide_dbm 18.309432 dBm at tt
before and after, every peak equal within 1e-10 (``signoff sim -j 1 signoff/tr_switch.toml compression
--corner tt``, extracted, build/runs/bodies/compression-tt-before and -after). The bench took 61 to 66 s a
corner.

Every bench that starts from an operating point with floating bodies (iso_switch_twoport,
body_drive_twoport and body_drive) writes each body and deep n-well with the level of its feed, and
measure/bodies.py returns the worst offset of each kind, which the project rows of iso_switch.toml hold
within 10 mV. In every run the worst is under 0.001 mV. A copy of the slow_hot two-port deck without its
nodesets lands on the false point (body at -2.80 V, deep n-well at 7.26 V) and prints 4287 mV for both,
so both rows would fail (build/runs/bodies/twoport-slow_hot-no-nodeset).

``make body-records`` (benches/iso_switch_stress.sp, records/body_stress.toml) puts the isolated device in
two roles, an off shunt with its source on a return cmim and an on series device, driven with the 10 GHz
node swings that 15 and 20 dBm at TX give in the compression bench (extracted core, fundamental against
vss: tx_node 1.11 and 2.09 V peak at tt, 1.27 and 2.34 V at slow_hot; ant_node 0.81 and 1.34 V at tt,
0.70 and 1.17 V at slow_hot). Each run lasts 2 us, so that a pumped body and its tap settle (the drift
over the last 100 ns is under 1 mV, except 0.85 mV with about 3 mV left in one case). The table gives the
largest forward bias over the last 1 ns (positive is forward) and the body level there, on the extracted
device with the drive and tap from their schematics ("switched"), or with 20 kohm feeds from mid-rail and
vdd ("mid-rail").

==========  ====  ========  ========  ===========  ===========  ============  ========
Role        dBm   Corner    Feed      Drain and    p-well to    deep n-well   Body (V)
                                      source (V)   deep n-well  to substrate
==========  ====  ========  ========  ===========  ===========  ============  ========
off shunt   15    tt        switched  -0.791       -3.253       -3.092        0.000
off shunt   15    tt        mid-rail  +0.788       -1.633       -3.054        1.621
off shunt   20    tt        switched  -0.049       -3.211       -2.901        0.002
off shunt   20    tt        mid-rail  +0.906       -2.206       -2.846        1.005
on series   15    tt        switched  +0.534       -1.553       -2.830        1.659
on series   15    tt        mid-rail  +0.518       -1.561       -2.821        1.650
on series   20    tt        switched  +0.793       -1.759       -2.480        1.387
on series   20    tt        mid-rail  +0.855       -1.687       -2.471        1.459
off shunt   15    slow_hot  switched  -0.516       -2.916       -2.725        0.001
off shunt   15    slow_hot  mid-rail  +0.744       -1.612       -2.681        1.306
off shunt   20    slow_hot  switched  +0.286       -2.869       -2.503        0.005
off shunt   20    slow_hot  mid-rail  +0.835       -2.274       -2.451        0.596
on series   15    slow_hot  switched  +0.633       -1.408       -2.470        1.476
on series   15    slow_hot  mid-rail  +0.628       -1.403       -2.460        1.479
on series   20    slow_hot  switched  +0.708       -1.894       -2.121        0.923
on series   20    slow_hot  mid-rail  +0.796       -1.799       -2.111        1.018
==========  ====  ========  ========  ===========  ===========  ============  ========

* The well junctions never forward-bias (1.4 V of reverse bias or more). The schematic run agrees within
  0.03 V on every junction but the on series device at 20 dBm with the switched drive (0.799 V at tt,
  0.713 V at slow_hot).
* An off device on the switched drive keeps its junctions reverse-biased at 15 dBm (0.52 to 0.79 V) and
  at 20 dBm at tt; at 20 dBm at slow_hot it is 0.29 V forward, where the node dips below vss. The same
  device with its body at mid-rail forward-biases by 0.74 to 0.91 V and is pumped down to 0.6 V.
* An on device with its body at mid-rail forward-biases by 0.52 to 0.63 V at 15 dBm whichever feed it
  has, so the on-body level below mid-rail that the re-sized core will choose matters for the rated
  power. On the switched drive a 20 dBm burst pulls the tap down by about 0.26 V at tt (body at 1.387 V),
  because the tap is a high-impedance source; the core's tap needs a lower source impedance or a bypass
  sized for it.
* Not run: slow_cold and fast_hot; the drive's inputs are held at the rails by the bench's supplies; the
  swings are the fundamentals of the 3 ns compression run (tx_node's own peaks at 20 dBm at tt are +2.40
  / -1.89 V around a mean of 1.80 V).

Failures met
~~~~~~~~~~~~

* **TGO.f at the rings.** The first drawing failed TGO.f on the top side of each of the three rings. The
  generators draw the ring diffusion 0.30 to 0.31 um wide, and Magic grows ThickGateOx 0.27 um around it,
  so that side came out 0.84 to 0.85 um wide. The grow-min of Magic's GDS rules did not reach it, while the
  vertical sides came out 0.86 um. Fixed by widening both edges of every ring's diffusion to 0.34 um
  beside the contacts (0.88 um of ThickGateOx).
* **NW.e1 after that fix.** The deep n-well's n-well ring encloses its tie by exactly 0.62 um, so the
  wider tie broke NW.e1 at eight places. The n-well ring now grows with the tie, to 1.58 um, which is
  why the isolbox takes the p-well's area as drawn.
* **False operating point at slow_hot.** The first run at slow_hot put the body at -2.8 V and the deep
  n-well at 7.3 V, with about 0.16 mA circulating through the feeds of each device, and read Ron as 353 ohm.
  The isolbox with its feeds alone and the device with its feeds alone both settled at the feed levels,
  and ideal 20 kohm feeds gave the same false point, so it comes from the device's bulk network and the
  isolbox together, and no further cause was found. The bench now sets both nodes to their feed levels
  with .nodeset, and the configuration's binding rows (body and deep n-well at most 10 mV off their
  feeds) fail any run that lands there again. The core's benches will need the same.
* **Old GDS after a script error.** One hand run stopped on a Tcl error and left the previous GDS in
  place, which DRC then read. The make target deletes its folder first and fails on Magic's errors.
* **Drive inside the device cell.** Drawing the drive inside iso_switch gave the cell four more ports,
  while the junction records instantiate it with six. The drive is a drawn cell of its own, joined to the
  body and deep n-well in iso_switch_driven.
* **out_b from stage_2 by renaming.** The powerup bench probes every shifter net by name and failed with
  ``RHS "v(xdut_a.xls_tx_series.stage_2)" invalid``. out_b now has an inverter of its own on stage_1, and
  every inner net keeps its name.
* **Vias onto a narrow ring.** With the drive inside the device cell, vias onto the p-well tap ring and
  the n-well ring failed V1.c, V1.c1 and M2.c1; 0.5 um pads on both metals cleared it. The separate cell
  no longer crosses the rings.
* **Nodeset on a wrong path.** A ``.nodeset`` on xdevice.xdevice.body gave only a warning ("Nodeset on
  non-existent node") and then ".nodeset syntax error" on the next nodeset with a parameter. The paths were
  corrected.
* **Compression junction list after xdut.** A list entry named ``xdut.xcore.xswitch.return_tx`` stopped
  the extracted run with "no such vector": signoff renames a schematic path to the extracted net only where
  the path starts at the extracted cell's instance. The list takes the inner nets from the deck's whole
  names.
* **Junction records too short.** At 100 ns the on device with the switched drive still drifted 3.3 to
  5.2 mV in 10 ns at 20 dBm, because the pumped body draws its tap down (1.510 V at 100 ns, 1.406 V at 500
  ns, 1.387 V at 1 us at tt). The runs last 2 us and count as settled under 1 mV of drift per 100 ns.

Isolated core
-------------

The core of the switch is now built on the isolated device and its body drive. Every switch device
(TX and RX series, TX and RX shunts, ANT shunt) is ``sg13_hv_nmos w=4u l=0.45u ng=1 m=<fingers>`` in
a kit isolated p-well of its own, its body on a pin of the drawn core (body_<device>) and its deep n-well
on another (dnw_<device>). Each has a body drive beside it (xschem/body_drive.sch), driven by its level
shifter's out and out_b: the body sits at the body tap's level while the device is on and at vss while it
is off, and the deep n-well is fed from vdd, both through rhigh. Magic extracts no isolbox, so the five
wells' junctions are kit isolbox instances in spice/rf_core_wells.spice, the level above the drawn core,
with the drawn areas, which ``make well-areas`` (layout/well_areas.py) holds to the GDS within 1%.

* **Loop switches on the substrate.** The two loop switches stay on the substrate with their body at vss.
  They are off in transmit and receive, where their junctions sit 1.65 V reverse-biased (RF nodes at
  mid-rail, body at vss) and add only their off capacitance to tx_node and rx_node; in loopback they are
  in series with the 420 ohm through arm of the attenuator, so the body effect on their on-resistance
  moves the loopback gain by a fraction of a dB, which the arm absorbs. An isolated well and a drive each
  would add two more floating nets that could land on a false point, two more drives' charge on the tap
  and two more wells of area, for the little off capacitance that a switched body saves on a 48 um
  device. What they take is their size: 48 um as 12 fingers of 4 um, whose off junctions cost 0.07 dB
  less at slow_hot than the 72 um of 1 um fingers before.
* **A ground of the shunt returns' own.** The nine return MIMs of the three shunts go to a new pin,
  vss_rf, joined to the chip ground apart from vss. Every bench gives vss_rf its own return as it gives
  vss ({l_return} in the S-parameter decks, 50 pH and 100 ohm in the transient decks). On the schematic
  of the chosen point with the estimated core wiring (the search below), slow_hot, 50 pH: with vss_rf
  merged into vss, loss 2.985 / 2.997 dB (ANT-TX / ANT-RX) and isolation 24.3 dB, which misses the 25 dB
  row; with its own return, 2.818 / 2.828 dB and 27.7 dB. At 1 pH the two do not differ.
* **Nodesets and offsets.** measure/feeds.py (``make feeds``, run by ``make netlists``) writes once, for
  every mode and for each copy of the switch in a bench, the nodesets of each body (the tap's level if its
  device is on, else 0), each deep n-well (vdd), the tap (its divider's share of vdd, read from the tap's
  netlist) and the RF bias (vdd/2). Every bench that starts from an operating point includes its mode's
  file and prints the worst body and deep n-well offset from its feed (measure/bodies.py); project rows in
  signoff/tr_switch.toml hold them within 10 mV.

Sizing search
~~~~~~~~~~~~~

A private parametrised copy of the whole switch on the schematic, finger form, every well and drive as
above, with the wiring that the planned drawing gives each RF node as capacitors to the named nets (the
design review's probe of a tight ANT node: ant_node 65 fF, of which 5 fF to vss, 5 fF to each of its
three bodies and three gates and 11 / 11 / 12 fF to tx_node, rx_node and return_ant; tx_node and
rx_node 31 fF each; each return 12 fF), the routes outside the core of spice/rf_core_wires.spice, the
four corners, both returns and both ANT loads, with ngspice run on edited copies of signoff's run decks
(tool traps, "A fast sizing search") and the result confirmed with ``signoff sim``. It started at the
review's probe point (series 200 um, shunts 188 um, ANT shunt 152 um, 4 um fingers) and kept those widths.
The chosen point, with the reason for each value beside it in the schematics:

=============================  ===========================================================
Element                        Chosen
=============================  ===========================================================
TX / RX series                 200 um, 50 fingers of 4 um
TX / RX shunts                 188 um, 47 fingers
ANT shunt                      152 um, 38 fingers
Gate resistors                 5.56 kohm series, 5.95 kohm shunts (about 2.6 ns)
Drive feeds                    3.4 kohm rhigh to body and deep n-well
Body tap                       235 / 135 kohm, 5 x 7.4 pF: 0.365 of vdd, 8.9 uA at tt
Chokes                         7.8 kohm on tx_node, ant_node, rx_node; 3.9 kohm on returns
Port matches (TX, RX, ANT)     kit's minimum port MIM, 0.520 nH (Q = 10), one 6.9 pF block
Loop switches, through arm     48 um in 12 fingers of 4 um, 420 ohm
=============================  ===========================================================

Figures of that search on the schematic with the estimated wiring (``signoff sim`` of the private
configuration), worst from 9 to 11 GHz, 1 / 50 pH: loss ANT-TX 2.10 / 2.21 dB at tt, 2.16 / 2.28 at
slow_cold, 2.71 / 2.82 at slow_hot, 2.16 / 2.26 at fast_hot (ANT-RX within 0.01 dB); isolation 26.6 dB or
more; return loss 15.0 dB or more; loopback -17.3 to -22.4 dB over corners, returns and ANT loads, and
-22.93 to -17.14 dB over 10 mismatch samples. These are not sign-off figures; the extracted ones follow.

Attempts that missed on the way, each at slow_hot unless named:

* **The review's probe point as it stood** (1.4 to 1.5 kohm gates, 2.4 kohm feeds, mid-rail tap, two
  DC-block plates): 3.06 / 3.24 dB. The gate resistors were too low for the smaller gates (0.14 dB), the
  second DC-block plate's substrate loss took 0.10 dB, the 3.9 kohm chokes across each through node
  0.08 dB and the loop switches' 1 um fingers 0.07 dB.
* **Tap at mid-rail.** 15 dBm at TX forward-biased the on TX series device's junction on tx_node by
  0.67 V at tt; at 0.40 of vdd it was still 0.52 V at slow_hot, where rectification lifts the RF node by
  about 50 mV. At 0.365 of vdd: 0.45 V at slow_hot.
* **Feeds of 4.8 kohm**: 0.07 dB less loss than 2.4 kohm, but the bodies took 20 ns to come within
  50 mV at slow_cold; 3.4 kohm takes 15 ns.
* **Series devices of 240 um**: 0.1 dB less loss and 1.3 dB less isolation (25.4 dB at 1 pH); kept at
  200 um.
* **Wider loop switches (100 um)** to narrow the loopback spread: it stayed at 4.8 dB and loss rose
  0.08 dB. The spread comes from the leak through the off series devices, which opposes the loop path.
* **False operating points.** KLU's operating point failed in the transients and ngspice went on from a
  transient one with the tap at 0.82 V in place of 1.19 V; the S-parameter benches' operating point failed
  at slow_hot in transmit (35 mV of body offset) until the bias also had a nodeset. Fixes: the nodeset on
  bias and the tap (measure/feeds.py), and the transient benches off KLU (section "On the extraction").

At 15 dBm available at TX (50 ns runs, last ns, each junction against its own body, the probe's deck):

==========  ==================================  =============================  ==============
Corner      Worst forward bias (TX series,      Closest off junction           Worst oxide
            tx_node side)                       (TX shunt)                     (TX shunt)
==========  ==================================  =============================  ==============
tt          +0.321 V                            -0.237 V                       3.00 V
slow_cold   +0.378 V                            -0.070 V                       2.94 V
slow_hot    +0.446 V                            -0.038 V                       3.01 V
fast_hot    +0.264 V                            -0.415 V                       3.13 V
==========  ==================================  =============================  ==============

These come from the search's own deck on the schematic. The compression bench on the extraction puts the
first 3.3 V across an oxide at 13.3 to 14.2 dBm and the first 0.5 V of forward bias at 14.1 to 15.9 dBm
(section Rated input power); the difference between the two decks (run length, source definition,
extracted wiring) was not traced.

Loss budget at slow_hot, 1 pH, on that schematic (2.705 / 2.713 dB), each element made ideal in turn
with the matches left as they are, so the rows do not add:

=====================================================  ==================
Made ideal                                             Saved (dB)
=====================================================  ==================
Series channel shorted                                 1.43
Q = 10 inductors lossless                              0.61
DC blocks ideal                                        0.25
Core wiring removed (ant_node alone 0.16, tx_node      0.16 / 0.17
0.03, returns 0.01)
Wells (isolbox) removed                                0.14 / 0.15
Off devices removed                                    0.14 / 0.15
Routes outside the core removed                        0.08
Loop switches removed                                  0.06
Body drive replaced by ideal sources behind 3.4 kohm   -0.02
Body tied hard to its level, not floated               -1.46
=====================================================  ==================

Removing the wells costs isolation (25.0 dB). 100 fF more to vss on ant_node costs 0.77 dB with the
matches as they are (0.67 dB with them re-tuned), and on tx_node 0.64 dB in transmit.

Drawn tight
~~~~~~~~~~~

The first drawing of the isolated core (commit 4bb967d, on the sizes of the interface commit 9b8a963, before
the search above had landed): layout/rf_core.tcl draws the isolated core from the schematic's sizes, which are variables at its top;
the procedures it shares with layout/iso_switch.tcl (the isolated device with its rings, resistors, MIMs
and the body drive) are in layout/draw.tcl, and the bias divider with its regulator, the body tap and the
bias and tap MIMs are a subcell drawn by layout/bias_cell.tcl. The switch cluster sits at the top edge:
the TX and RX series devices meet at the ANT node, the ANT shunt hangs under that meeting with its
ant_node bus on top, each shunt sits outside its series device and each loop switch beyond its shunt, on
the same Metal2 line. Every RF bus is 1 um Metal2 on the side away from the poly bar (the series
devices' tx and rx buses excepted: the bar can face away from one node only, and it faces away from
ant_node), with no TopMetal over the devices and the generator's full-length contacts. Each device has
its gate resistor and body drive below it and its chokes at its node; the shunt returns drop on 6 um
TopMetal1 to a row of nine return MIMs on a vss_rf Metal5 sheet, beside the RF buses and not under them.

Wiring on the RF nodes of the extraction (``make node-wiring``, layout/node_wiring.py on
build/layout/rf_core_extracted.spice; fF):

=========  ======  ======  ======  =========  =====  =======  ========  =======  =====  =====
Node       vss     vss_rf  bodies  deep n-w.  gates  tx_node  ant_node  rx_node  other  total
=========  ======  ======  ======  =========  =====  =======  ========  =======  =====  =====
tx_node    9.3     0.0     7.5     1.1        12.5   \-       12.2      0.0      17.0   59.6
ant_node   4.3     0.0     10.6    1.6        13.5   12.2     \-        12.2     9.3    63.7
rx_node    9.3     0.0     7.5     1.1        12.5   0.0      12.2      \-       17.0   59.6
=========  ======  ======  ======  =========  =====  =======  ========  =======  =====  =====

"other" is the shunt return (11.5 fF on tx_node, 9.3 on ant_node) and the loop inner node (5.5 fF). The
drawn core before this one carried 236, 319 and 236 fF. Most of what is left is the devices' own
full-length contact columns (tx to ant 12.2 fF is the drawn device's own drain-to-source coupling
scaled to 50 fingers), the gate fingers and the shunt returns; most of the 9.3 fF to vss on tx_node and
rx_node is the 60 um bus of the 72-finger loop switch on the substrate. Shorter contacts would cut it
further, but only with their diffusion resistance simulated, which a capacitance-only extraction does not
give. Bus resistance (about 4 ohm end to end on a 42 um bus of 1 um Metal2, 1.4 ohm effective fed from
one end) and the inductance of the TX and RX return straps (35 to 50 um jogs) are not extracted.
Electromigration on the 1 um RF buses was not checked. The drawn area is 240,008 um2 (789.5 x 304.0 um),
against 180,687 um2 before: 21 large MIMs against 18.

Failures met while drawing:

* **Cnt.b at a ring tee.** The ANT shunt's substrate ring met the series devices' shared ring line in a
  tee, and the two rings' contacts clashed (4 errors). A 1 um gap between the rings, bridged on Metal1.
* **Slt.c.M5.** The return row's Metal5 sheet, carried to the cell edges as a wide plate without a MIM,
  needs slots. The sheet stops 4 um past the caps, and a 4 um strip takes vss_rf to the edge.
* **Body drives on the substrate only.** signoff's LVS reported that the five drives' pull-down sources
  reached vss only through the substrate. Metal1 now joins each drive's ring to its device's substrate
  ring, and each loop switch's ring to its shunt's.
* **Swapped labels.** A sign error swapped the tx_node and rx_node labels; LVS found it.
* **A loop variable over a setting.** The reused regulator code loops over a variable named edge, which
  overwrote the script's own edge margin and drew the RF ports 280 um tall. The setting was renamed.
* **A sourced file after cd.** Taken after the script changed into the build folder, ``info script``
  resolved against the new folder; the script folder is now taken first.

Redrawn to the re-sized schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/rf_core.tcl, layout/bias_cell.tcl and layout/iso_switch.tcl take the sizes of 31d2bbb: gate
meanders of three pieces (21.35 um series, 22.88 um shunts and ANT shunt, each piece under 8 um),
7.8 kohm chokes on the three RF nodes apart from the 3.9 kohm return chokes (node_choke_l,
return_choke_l), 2.2 um drive feeds, the tap split into 72.67 and 41.67 um halves with five level caps,
loop switches of 12 fingers of 4 um on the substrate, a 3.0 um through arm. The loop switch is now about
13 um wide in place of 64 um, and tx_node's and rx_node's buses shrink with it. Under it the pi's arm to
its cap steps in towards the shunt, the inner node rises down the arm's first piece, and the inner choke
hangs between the arm and the gate meander, which steps out. ``signoff run signoff/rf_core.toml``: DRC
clean, LVS match, the fault caught, 900.5 x 304.0 um (273,752 um2, from 240,008 um2: the two added level
caps lengthen the bias cell's row by 148 um and the core by 111 um), il_transmit_extracted 2.05 to
2.81 dB (worst slow_hot, 50 pH), met at every corner. ``make node-wiring``, extracted wiring in fF:

========  ======  ======  ========  =============  =====  =======  ========  =======  =====  =====
Node      vss     vss_rf  bodies    deep n-wells   gates  tx_node  ant_node  rx_node  other  total
========  ======  ======  ========  =============  =====  =======  ========  =======  =====  =====
tx_node   4.9     0.0     7.5       1.1            11.1   -        12.2      0.0      14.5   51.3
ant_node  4.3     0.0     10.6      1.6            13.5   12.2     -         12.2     9.3    63.7
rx_node   4.9     0.0     7.5       1.1            11.1   0.0      12.2      -        14.5   51.3
========  ======  ======  ========  =============  =====  =======  ========  =======  =====  =====

tx_node's 9.3 fF to vss, most of it the old loop switch's 60 um bus, fell to 4.9 fF. The five wells did
not move, so spice/rf_core_wells.spice keeps its areas.

* **Contact bars between the inner choke and the arm.** The first redraw hung the inner choke 2.5 um
  beside the arm's first piece. Every generated resistor carries a guard ring 0.74 um beyond its body,
  and the two rings overlapped, which gave 48 CntB.a1, 46 CntB.b, 2 CntB.b2 and 96 CntB.h1 errors along
  the choke. The choke now hangs 3.4 um out from the arm: its ring is 0.67 um from the arm's and 0.8 um
  from the gate meander's (gate meanders at a 3 um pitch keep 0.52 um).
* **TGO.b under the shunt's ring.** A series device's gate meander steps out and its third piece reaches
  under the shunt's substrate ring, which lies 0.6 um lower than the series device's, so the piece's
  guard came within the ring's ThickGateOx (2 errors at x = -55.6 and 55.6 um). The series meanders now
  hang from the lower of the two rings.
* **A settled body read as a unit error.** With 3.4 kohm feeds the body of the iso_switch bench is 16 uV
  above vss 20 ns after the off edge at slow_cold (0.3 uV with 2.4 kohm), and signoff took the figure for
  one printed in V. The bench lists body_after_off_20ns_mv in as_printed (signoff/iso_switch.toml).

On the extraction
~~~~~~~~~~~~~~~~~

The sign-off run of .ci/run on a clean clone of commit 77f023c (empty HOME, the system's python3 first in
PATH, nothing else running; exit 0 in 1798 s), extracted core, worst from 9 to 11 GHz, 1 / 50 pH:

==========================================  ===============  ===============  ===============  ===============
Figure                                      tt               slow_cold        slow_hot         fast_hot
==========================================  ===============  ===============  ===============  ===============
Loss ANT-TX (dB, limit 3.0)                 2.04 / 2.27      2.09 / 2.31      2.61 / 2.84      2.10 / 2.32
Loss ANT-RX (dB, limit 3.0)                 2.07 / 2.31      2.13 / 2.37      2.65 / 2.90      2.12 / 2.36
Isolation (dB, 25)                          33.5 / 38.2      32.8 / 37.2      30.5 / 34.8      33.8 / 38.4
Return loss, worst port (dB, 10)            20.1 / 18.5      18.8 / 17.2      16.4 / 15.6      20.5 / 19.8
Loopback, ANT 50 ohm (dB, -24 to -16)       -18.0 / -18.1    -19.1 / -18.9    -21.3 / -20.4    -17.4 / -17.7
P1dB / rated input (dBm)                    17.9 / 14.0      16.9 / 14.2      16.1 / 13.8      18.6 / 13.3
Settling to receive / transmit (ns, 20)     9.5 / 9.5        12.2 / 12.1      14.6 / 14.7      8.2 / 8.2
Modes (of 4) / gates at power-up (of 7)     4 / 7            4 / 7            4 / 7            4 / 7
==========================================  ===============  ===============  ===============  ===============

Every limit of the specification is met; quiescent current 41.2 uA at tt; loopback over 10 mismatch
samples -18.29 to -17.80 dB; model against transistors 0.0001 dB or less. The loss row, missed by 1.5 to
2.7 dB on the core before this one and pending with four recorded attempts there (sections Re-sizing on
the schematic, Device form), is met here at the first extraction of the chosen point of the search, with
0.16 dB of margin in transmit and 0.10 dB in receive at slow_hot, 50 pH. Against the schematic of the same
sizes without core wiring (``signoff sim --schematic``, slow_hot, transmit: 2.54 / 2.58 dB in a work-tree
run before the level shifters' 0.5 pF, so the two runs differ by that too) the drawn core costs about
0.07 dB at 1 pH and 0.26 dB at 50 pH. Return loss is the worse of ANT in transmit and in receive, TX in
transmit and RX in receive.

Benches on the isolated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Every bench joins vss_rf to ground with its own return, as it joins vss, and nothing else sits on it.
  The powerup bench gives each of its two copies its own pair.
* The compression bench measures the drain and source of each switch device against its own body net and
  the loop switches against vss, and the oxide check includes gate to body. Its runs last 20 ns, since a
  pumped body settles with a time constant of about 22 ns above 20 dBm (at 24 dBm on the sizes of commit
  9b8a963, tx_node's DC level rose from 1.65 to 2.8 V and the series body fell to 1.03 V over 40 ns);
  measure/compression.py fails a shorter run, and two project rows hold the last 5 ns drift of the runs
  that set the figures (body at most 10 mV, gain at most 0.05 dB).
* measure/bodies.py prints, beside the body and deep n-well offsets, the tap against its divider's share
  of vdd (tap_offset_mv). No row holds it: the divider's mismatch alone moves it by up to 25 mV.

Failures met on the benches:

* **Operating points of the isolated core on KLU.** With the re-sized core the operating point of the
  sequence and burst benches failed on KLU (gmin and source stepping failed, "singular matrix" at
  return_tx), and ngspice went on from a transient operating point without an error, with the tap far
  from its level (0.82 V in place of 1.19 V in the sizing search). The sequence bench then printed "loss
  never settles within 0.1 dB" and the burst bench stopped with a timestep too small at 13 ps. The
  sequence, burst and dwell decks now run on ngspice's own solver: a copy of the sequence deck at tt on
  the schematic converged and took 244 s, as long as the KLU run had taken before. measure/tonefit.py's
  operating_points_held fails the sequence, burst and compression measurements when a log of their runs
  says "Transient op started", and the model bench fails any deck whose log says it (tests with a log of
  each kind).
* **Operating points of the extraction.** On the extracted core the same fallback came back on ngspice's
  own solver too: the sequence bench at tt and the loopback bench at slow_cold, 50 pH, ANT open, whose
  transient operating point then ran for over ten minutes (its operating point is the same circuit as
  with ANT at 50 ohm, which converged). With ``.options rshunt=1e12``, 1 pS from every node to ground,
  both converged at once (loopback -18.97 dB); the S-parameter, compression, sequence, burst and dwell
  decks and the model's decks carry it, and the bias nodeset (vdd/2) joined the tap's in
  measure/feeds.py. 1 pS against the 3.4 kohm body feeds and the kohm chokes moves no level by more than
  nanovolts.
* **Inner paths of the extraction.** The isolbox level first held the drawn core inside it
  (xdut.xcore.xcore). On the extraction the compression bench then stopped on "vector
  xdut.xcore.xcore_xswitch_g_tx_series is not available": signoff gives an inner net of the extracted core
  its extracted name (xswitch.g_tx_series becomes xswitch_g_tx_series) only in a path that starts at the
  core's instance, and it took the outer xcore for it. The isolbox level is now an instance of its own
  beside the core in tr_switch (xwells, holding only the five isolbox), so the core is xdut.xcore again
  and the body and deep n-well nets are tr_switch's own (xdut.body_tx_series).
* **Level scripts on operating-point vectors.** ``let x = feed[...]`` failed with "indexing a scalar" on
  an operating point; the level script indexes transient vectors only.
* **Saves that hide the wells.** The powerup bench's save list hid the well nets from its operating
  point; a generated save script lists them.
* **The model's deck** stopped on "unknown subckt rf_core_wells"; it now includes the levels above the
  core that the top level includes.
* **The ANT-match fault** entered the old 18.5 um port shunt as 81.5 um and no longer applied once the
  port shunt went to the kit's minimum; it now enters the shunt's side as 11.4 um for 1.14 um, and at tt and
  slow_hot on the schematic the ANT return loss fell to 6.6 to 8.3 dB (limit 10).

Grounds on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The transmit deck of a work-tree sign-off run of commit 3295c6d at slow_hot with 50 pH, run again by hand with vss_rf joined to vss
(``vmerge vss_rf vss 0`` in place of its own return), extracted core: loss 2.89 dB and isolation 25.5 dB
merged, against 2.81 dB and 34.2 dB with the two grounds apart. Merged, the isolation row holds by 0.5 dB
at this corner only; the datasheet asks for both grounds' own connection of at most 50 pH.

Rated input power
~~~~~~~~~~~~~~~~~

The rated maximum input, the lowest of P1dB, the first 0.5 V of forward bias of any junction against its
own body and the first 3.3 V across an oxide, is 14.0, 14.2, 13.8 and 13.3 dBm at tt, slow_cold,
slow_hot and fast_hot (compression bench, extracted, CI run of 77f023c): under the 15 dBm that the work aimed at, at every
corner. The oxide sets it everywhere; the junction limit is 14.1 to 15.9 dBm and P1dB 16.1 to 18.6 dBm.
A hand run of the fast_hot compression deck (work-tree sign-off of 3295c6d) at 14 dBm, each oxide of the three devices of the through
path read over the last 5 ns: 3.11 V from gate to drain of the off TX shunt, 2.94 V from gate to body of
the on TX series device, 2.83 and 2.84 V from gate to ant_node of the off RX series device and the off
ANT shunt. The cause is the bias scheme itself: with the RF nodes at half the supply and an off gate at
vss, every off oxide carries 1.82 V at rest at 3.63 V, and the off shunt's gate, behind 5.95 kohm, follows
tx_node by only about +-0.6 V while tx_node swings from 0.04 to 3.71 V, so 3.3 V comes at about 1.5 V of
node peak, near 13.4 dBm at a 50 ohm node. The core on the substrate before this one rated 17.8 dBm by the
oxide, measured as gate against drain and source only, on devices three times as wide behind 1.5 kohm;
the bench now also reads gate against body. Not tried: a larger gate resistor on the shunts, so that their
gates follow the node further, and a stack of two shunt devices, which halves the swing on each oxide.
This is the first recorded attempt at the rating; no row of the specification holds it, and it stands in
the datasheet's first table.

Burst before receive
~~~~~~~~~~~~~~~~~~~~

burst_settle_to_receive, the project's row for a 20 dBm burst at TX that ends at the mode-pin change, has
no value at tt, slow_cold and slow_hot (the receive loss stays more than 0.1 dB from its reference over
the 35 ns window) and gives 32.6 ns at fast_hot (limit 20 ns); on the core before this one it was 7.5 to
14.2 ns. 20 dBm is 6 dB over the rated input above. Candidates, not yet traced: the body tap, whose 235 /
135 kohm and 37 pF recover in about 3 us, which the search saw pushed by 0.09 V by such a burst, and the
bodies that the burst pumps through their 3.4 kohm feeds, and the charge that the burst rectifies onto the
DC blocks, which leaves through the 7.8 kohm chokes with a 54 ns time constant. One diagnostic run so far:
the CI run's tt deck with the tap's level held by an ideal source inside the extracted core (a voltage
source on the net level) still gave "loss never settles within 0.1 dB" over the window, so the tap's
recovery alone is not the cause. Two more diagnostic runs of the same deck at tt, each with one change in
the extracted netlist (cells.spice) only, after the final CI run:

* the three node chokes at 3.9 kohm (rhigh l = 1.11 um) in place of 7.8 kohm: the receive loss settles in
  28.1 ns (0.14 dB off at 20 ns), against no settling in the window with 7.8 kohm. The charge that the
  burst rectifies onto the DC blocks and leaves through the chokes is a main part of the miss;
* the ten drive feeds at 0.5 um of rhigh (about 0.9 kohm) in place of 2.2 um: the run stopped with a
  timestep too small at 87.7 ns, so it says nothing of the pumped bodies.

The 7.8 kohm chokes were chosen for 0.08 dB of loss (section Sizing search); 3.9 kohm alone does not meet
the 20 ns either. The row and the two body-offset rows of that bench stand in signoff/pending; no change
to the circuit has been made for it yet.

Level shifter at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~

* **Gates off their reset level.** In the first sign-off run of the isolated core the powerup bench held
  only 3, 2, 5 and 7 gates of 7 within 0.3 V of vss at tt, slow_cold, slow_hot and fast_hot (worst 352 mV
  at tt, 430 mV at slow_cold). The level shifter's output had been held down by the old 535 to 577 um
  gates behind 1.4 to 1.5 kohm; the re-sized gates behind 5.6 kohm no longer load it while vdd ramps
  before vdd_logic. A 0.5 pF MIM on each shifter's output (18.3 um square, outside the drawn core) gave
  150 and 169 mV at tt and slow_cold (``signoff sim`` of powerup in a copy; 1 pF gave 97 and 108 mV), and
  costs about 50 ps on the output stage's 100 ohm.

Loopback leak
~~~~~~~~~~~~~

The loopback gain is -17.4 to -21.6 dB over the corners, returns and ANT loads on the extraction (CI run
of 77f023c), inside the -24 to -16 dB window with 1.4 dB of margin at fast_hot and 2.4 dB at slow_hot. On the schematic of the
search, the leak through the two off series devices stays 14.4 / 12.3 dB (ANT at 50 ohm / open) under the
loop path at slow_cold and 9.4 / 6.6 dB at slow_hot, with 1 pH. That is not far under it at slow_hot: a
184 um ANT shunt would give 1.3 dB less leak for 0.06 dB more loss, 216 um 2.5 dB less for 0.12 dB (on an
earlier point of the search); with 0.10 dB of loss margin left in receive at slow_hot the ANT shunt stays
at 152 um.

Return sweep on the isolated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make return-sweep`` on the extracted isolated core (the sources of commit 9bda290, before the level
shifters' 0.5 pF, whose sign-off figures differ from these by up to 0.03 dB), vss and vss_rf each given the same return inductance, ANT at 50 ohm for loopback, worst loss
from 9 to 11 GHz, tt / slow_hot:

===========  ==============  ==============  ==============  ================
Return       Loss TX (dB)    Loss RX (dB)    Isolation (dB)  Loopback (dB)
===========  ==============  ==============  ==============  ================
1 pH         2.05 / 2.62     2.11 / 2.69     33.5 / 30.4     -18.0 / -21.3
25 pH        2.10 / 2.68     2.16 / 2.75     34.7 / 31.7     -17.9 / -20.9
50 pH        2.24 / 2.81     2.30 / 2.90     37.5 / 34.2     -18.0 / -20.4
100 pH       3.18 / 4.14     3.28 / 4.27     26.5 / 28.1     -21.4 / -20.7
200 pH       2.39 / 3.04     2.45 / 3.09     15.9 / 16.1     -19.4 / -22.6
===========  ==============  ==============  ==============  ================

Up to 50 pH on each ground every row holds. At 100 pH the returns resonate with the shunt return MIMs
and the matches near the band, and loss misses its row at both corners; at 200 pH the resonance has moved
below the band, loss comes back near 3 dB but isolation falls to 16 dB. The IP therefore needs a
connection of at most 50 pH from each of vss and vss_rf to the chip ground, as the datasheet states. The
sweep before this one (section Return sweep) was made on the merged-finger form of the earlier core.

CI time on the isolated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.ci/run on a clean clone of 77f023c with nothing else running took 1798 s (exit 0), against the 20
minutes aimed at. Longest runs of each bench from the sign-off log's run folders: sequence 425 to 480 s
(limit 30 minutes), sequence_burst 395 to 424 s (30), compression 330 to 366 s (30), idle_current 296 s
(30), powerup 179 to 258 s (30), model 117 to 137 s (10). Every bench is under a third of its limit. The
run grew from 1039 s with the 20 ns compression runs (3 ns before), and the sequence and burst benches on
ngspice's own solver in place of KLU. In the first work-tree sign-off of the isolated core, with other
runs beside it, compression at a 2 ps step took 571 to 608 s, at the edge of its third; the 4 ps step took
330 to 366 s in CI. The final .ci/run of this work, on a clean clone of 950c44b (documents and the table
script after 77f023c), took 1617 s, exit 0, longest runs sequence 415 s, sequence_burst 346 s,
compression 338 s, model 125 s. The row ci_time stands in signoff/pending.

Crossings on the isolated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on the extracted isolated core in the work tree of commit 77f023c (the sources of the
CI run), once, outside CI, with ``make typical`` of a clean clone beside it. Crossings as in section
Crossings; loss is the worst of transmit and receive, each cell 1 pH / 50 pH:

========================  ==============  ==============  ==============  ==============  ==============
Figure                    slow_cold_high  fast_hot_low    slow_bcs        fast_wcs        split_supply
========================  ==============  ==============  ==============  ==============  ==============
Loss (dB)                 1.85 / 2.09     2.40 / 2.64     2.74 / 2.97     2.04 / 2.29     1.84 / 2.08
Isolation (dB)            35.0 / 39.9     32.0 / 36.3     30.6 / 34.7     33.7 / 38.6     35.4 / 40.3
Worst return loss (dB)    20.9 / 18.7     18.6 / 18.0     16.8 / 16.3     19.9 / 18.9     21.8 / 19.6
Loopback, ANT 50 ohm      -17.7 / -17.9   -18.7 / -18.7   -20.5 / -20.0   -18.2 / -18.5   -17.0 / -17.4
Loopback, ANT open        -17.7 / -18.0   -18.8 / -18.8   -20.8 / -20.3   -18.3 / -18.5   -17.1 / -17.5
Gates defined (of 7)      7               7               7               7               7
Bias at release (%)       100             100             100             100             100
========================  ==============  ==============  ==============  ==============  ==============

Every crossing meets every row that these benches hold. slow_bcs (slow devices, 85 C, low supply, the
passives' best case) is the worst loss of all, 2.97 dB in receive at 50 pH, 0.03 dB under the limit and
worse than any corner of CI; its loopback is the lowest (-20.8 dB). Every body and deep n-well sits within
0.0002 mV of its feed in the powerup runs.
