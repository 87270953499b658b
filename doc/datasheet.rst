angle-throw datasheet
=====================

X-band single-pole double-throw transmit/receive switch with a loopback path, hard IP on IHP SG13G2.
One antenna port (ANT) serves a transmitter (TX) and a receiver (RX) from 9 to 11 GHz; a loopback path
runs the transmitter into the receiver at about -20 dB for production test. A break-before-make
sequencer on the 1.2 V logic supply sets the mode from two pins.

Where the figures come from
---------------------------

Unless a line says otherwise, every figure here comes from the sign-off run ``signoff run
signoff/tr_switch.toml`` that .ci/run made on 2026-12-24 in a clean clone of commit 77f023c, and every plot
from its run folders by ``make datasheet-plots`` (scripts/datasheet_plots.py). signoff's own tables call
every row "on the schematic", its wording for a configuration of kind models; the RF core of every run is
its extraction. Each figure
is marked by its source:

* **extracted**: the RF core from its extracted layout (capacitance only, no wire or poly resistance),
  every switch device finger by finger as copies of one 4 um finger with its extracted junction areas,
  the five isolated wells' junctions as the kit's isolbox with the drawn areas, with the level shifters,
  port matches and sequencer from their schematics and netlists, and estimated loads (12 fF a port route,
  10 fF a gate route) for the routes outside the core;
* **model**: the behavioural model (model/tr_switch_model.sv) at the parameters that its command bench
  took from block simulations at the same corner;
* **flow**: the sequencer as routed by the stock OpenROAD flow.

No figure here comes from the schematic of the RF core alone. Figures with the fingers of each device
merged into one instance are the kit's pre-layout estimate only, and appear here only beside the
finger-form figure that replaces them.

Conditions
----------

=================================  ===========================================================================
Condition                          Value
=================================  ===========================================================================
Supplies                           vdd 3.3 V +-10%, vdd_logic 1.2 V +-10%
Corners                            tt (3.3 V, 1.2 V, 27 C); slow_cold and slow_hot (ss, 2.97 V, 1.08 V, -20 and
                                   85 C, passives wcs); fast_hot (ff, 3.63 V, 1.32 V, 85 C, passives bcs)
Ports                              50 ohm, DC blocked inside the IP
Return inductance                  The IP has two grounds, vss and vss_rf (the shunt returns), and each needs
                                   its own connection to the chip ground of at most 50 pH. The small-signal
                                   figures hold for 1 pH and for 50 pH on each, each given. With 100 pH on
                                   each, loss misses its limit, and with 200 pH isolation falls to 16 dB
                                   (design notes, Return sweep on the isolated core). With the two grounds
                                   joined into one 50 pH return, isolation at slow_hot is 25.5 dB.
ANT load in loopback               50 ohm and open, each given
Inductors of the port matches      Lumped, Q = 10 at 10 GHz, outside the drawn core (0.520 nH at TX, RX and
                                   ANT)
Reset hold after power-up          rst_n low for 20 us after both supplies are valid; bias is at its final
                                   value at that release at every corner, held by its regulator (extracted)
Mode-pin latency                   At most 6 clocks (30 ns at 200 MHz) from a mode-pin change to the make edge
                                   (two synchroniser stages and a 2-cycle dead time); the settling figures
                                   count from the make edge
Clock                              200 MHz, 1.2 V
=================================  ===========================================================================

Performance
-----------

Worst over 9 to 11 GHz where a band is named. Each cell gives 1 pH / 50 pH of return. A figure in bold
misses the specification's limit; those rows stand in signoff/pending with their attempts in the design
notes.

==================================================  ==========  =================  =================  =================  ===============  =========
Figure                                              Limit       tt                 slow_cold          slow_hot           fast_hot         Source
==================================================  ==========  =================  =================  =================  ===============  =========
Insertion loss ANT-TX, transmit (dB)                <= 3.0      2.04 / 2.27        2.09 / 2.31        2.61 / 2.84        2.10 / 2.32      extracted
Insertion loss ANT-RX, receive (dB)                 <= 3.0      2.07 / 2.31        2.13 / 2.37        2.65 / 2.90        2.12 / 2.36      extracted
Isolation TX-RX, transmit, 10 GHz (dB)              >= 25       33.5 / 38.2        32.8 / 37.2        30.5 / 34.8        33.8 / 38.4      extracted
Return loss ANT (dB)                                >= 10       20.1 / 18.5        18.8 / 17.2        16.4 / 15.6        20.7 / 19.8      extracted
Return loss TX in transmit, RX in receive (dB)      >= 10       20.1 / 20.2        19.4 / 18.8        16.5 / 16.7        20.5 / 21.1      extracted
Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB)        -24 to -16  -18.0 / -18.1      -19.1 / -18.9      -21.3 / -20.4      -17.4 / -17.7    extracted
Loopback gain TX-RX, 10 GHz, ANT open (dB)          -24 to -16  -18.1 / -18.2      -19.2 / -19.1      -21.6 / -20.7      -17.4 / -17.8    extracted
Input P1dB at TX, transmit, 10 GHz (dBm)            >= 15       17.9               16.9               16.1               18.6             extracted
Rated maximum input at TX (dBm)                     15 aimed    **14.0**           **14.2**           **13.8**           **13.3**         extracted
Junction forward bias of 0.5 V, input (dBm)         printed     15.2               14.4               14.1               15.9             extracted
Switch-device oxide at 3.3 V, input (dBm)           printed     14.0               14.2               13.8               13.3             extracted
Settling to 0.1 dB, transmit to receive (ns)        <= 20       9.5                12.2               14.6               8.2              extracted
Settling to 0.1 dB, receive to transmit (ns)        <= 20       9.5                12.1               14.7               8.2              extracted
Settling into receive after a 20 dBm burst (ns)     <= 20       **none in 35 ns**  **none in 35 ns**  **none in 35 ns**  **32.6**         extracted
Loss error 20 ns after loopback to transmit (dB)    printed     0.05               0.08               0.11               0.04             extracted
Modes that do their job (of 4)                      >= 4        4                  4                  4                  4                extracted
Gates at reset level after power-up (of 7)          >= 7        7                  7                  7                  7                extracted
Model against transistors, loss ANT-TX (dB)         <= 0.3      0.000              0.000              0.000              0.000            model
Model at shipped defaults, loss ANT-TX (dB)         <= 0.3      0.0005             -                  -                  -                model
==================================================  ==========  =================  =================  =================  ===============  =========

The row of the model at its shipped defaults holds at tt alone. Its figure comes from ``signoff sim
signoff/tr_switch.toml model --corner tt`` of 2026-12-24, on the extracted core of commit 555e973 and the
model as it ships now.

Two figures in bold miss what the work aimed at. The rated maximum input power, the lowest over the
corners of P1dB, the input at which a junction is first forward-biased by 0.5 V against its own body and
the input at which a switch device's oxide first reaches 3.3 V, is **13.3 dBm** (fast_hot), under the
15 dBm aimed at; no limit of the specification holds it. The oxide sets it at every corner: the off TX
shunt's gate sits at vss and follows tx_node by only about +-0.6 V, while tx_node rests at half the
supply, so its gate-to-drain oxide reaches 3.3 V at about 1.5 V of node peak (design notes, Rated input
power). The row of the burst is the project's own: a 20 dBm burst at TX, 6 dB over that rating, ends at
the mode-pin change to receive, and the receive loss is timed from the make edge as in the settling rows;
it does not settle within 0.1 dB in the 35 ns window at three corners; diagnostic runs point to the charge
rectified onto the DC blocks, which leaves through the 7.8 kohm chokes (design notes, Burst before receive). Both stand in signoff/pending or the design notes with their figures.

Every limit of the specification is met at every corner, both returns and both ANT loads. The stretch
rows of 2.2 dB of loss and 17 dBm of P1dB are missed at slow_hot (P1dB also at slow_cold).

* **Compression runs.** Each point of the compression bench is a 1 ns Fourier fit at the end of a 20 ns
  run at a 4 ps step, long enough for the bodies that the swing pumps through their feeds to settle
  (project rows hold the drift of the runs that set the figures: at most 2.7 mV of body and 0.002 dB of
  gain over their last 5 ns).
* **Quiescent current** from both supplies at tt with the clock stopped: 41.2 uA (limit 50 uA,
  extracted), of which the bias regulator takes about 15.7 uA and the body tap 8.9 uA.
* **Bias regulator and body tap.** The bias divider holds an error amplifier that sinks and sources
  current on bias (0.3 to 0.5 kohm of output resistance), so the charge that a mode change leaves on the
  RF nodes is gone within nanoseconds. The body tap (235 / 135 kohm with 37 pF) gives the on-body level
  of 0.365 of vdd apart from the RF bias.
* **Bodies at rest.** Every body and deep n-well of the five switch devices sits within 0.001 mV of its
  feed at the operating point of every bench that starts from one (project rows, at most 10 mV).
* **Mismatch** (10 samples at tt, extracted): loopback gain from -18.29 to -17.80 dB over both returns
  and ANT loads; every power-up sample holds all seven gates at their reset level, with bias at its final
  value at the release.
* **Level-shifter oxide.** The level-shifter devices carry the full vdd, so their gate oxide sees 3.63 V
  at fast_hot in the powerup bench and 3.70 V while switching in the sequence bench, above the 3.3 V of
  the process. This is an open reliability item; a stacked
  driver would close it.
* **Drawn core.** 900.5 by 304.0 um (273,752 um2); zero DRC errors in the kit's deck and an LVS match
  (``signoff run signoff/rf_core.toml``, SIGNOFF PASS in the same CI run). Extracted wiring on the RF nodes:
  51.3 fF on tx_node and rx_node, 63.7 fF on ant_node. The isolated switch device and its body drive
  pass both in ``signoff run signoff/iso_switch.toml``.

Plots
-----

.. figure:: datasheet_sparams.png

   Insertion loss of transmit and receive and the loopback gain (ANT at 50 ohm) from 9 to 11 GHz at the
   four corners, with 1 pH (solid) and 50 pH (dashed) of return. Extracted core, sign-off run of .ci/run at commit
   77f023c, from the curves that the S-parameter benches write.

.. figure:: datasheet_compression.png

   Loss ANT-TX in transmit at 10 GHz against the available input power at TX, at the four corners, with
   the compression bench's 50 pH return. Extracted core, sign-off run of .ci/run at commit 77f023c; each point is a
   1 ns Fourier fit at the end of a 20 ns run.

.. figure:: datasheet_switching.png

   Loss ANT-RX against time after the make edge of a change from transmit to receive, at the four
   corners, from 1 ns fits of the sequence bench's 9 GHz tone. The grey line is the 20 ns settling limit.
   Extracted core with the synthesised sequencer, sign-off run of .ci/run at commit 77f023c.

.. figure:: datasheet_loopback.png

   Loopback gain TX-RX at 10 GHz at the four corners, for 1 pH and 50 pH of return and ANT at 50 ohm and
   open; the grey band is the -24 to -16 dB window. Extracted core, sign-off run of .ci/run at commit 77f023c.

.. figure:: rf_core_layout.png

   The drawn isolated RF core (layout/rf_core.tcl): the five switch devices in their isolated p-wells at
   the top edge with their body drives and gate resistors below, the channel, the return MIMs on vss_rf,
   and the bias cell with its regulator and body tap; at commit 04724a4, whose drawing 77f023c keeps,
   metals, MIM, active and poly only, drawn by layout/rf_core_png.py (``make layout-png``).

Behavioural model
-----------------

model/tr_switch_model.sv is a real-number SystemVerilog model with the ports of the switch, the RF
amplitudes as reals. Its parameters at each corner come from the model bench (``model`` in the sign-off):
per-mode S21 at 10 GHz from the cascade of the block two-ports (port matches and the core block cut at
tx_node, ant_node and rx_node), a tanh compression set by the simulated P1dB, and a delay and first-order
time constant behind the make edge. Its default parameters are the tt parameters of the current core,
and a simulation at another corner takes the model bench's parameter file of that corner, as ``make
model-frame MODEL_RUN=build/signoff/tr_switch/spec/model/slow_hot`` does. Parameters at the four corners
(model, sign-off run of .ci/run at commit 77f023c):

=========  ===================  ==========  ============  ==========
Corner     Loss ANT-TX (dB)     P1dB (dBm)  Delay (ns)    Tau (ns)
=========  ===================  ==========  ============  ==========
tt         2.002                18.63       0.03          1.98
slow_cold  2.048                16.71       0.50          2.34
slow_hot   2.575                16.17       0.52          2.66
fast_hot   2.066                20.33       0.00          1.76
=========  ===================  ==========  ============  ==========

The model's switching parameters come from one make edge that starts from a settled operating point, so
the model settles sooner than the sequence bench above. In the first runs of the model bench, on the
merged form (design notes, Behavioural model), it settled in about 7 ns at tt, its isolation TX-RX in
isolate was 4.6 dB above the transistors', and in the break it gave isolate's loss where the
transistors passed TX-ANT at about 12 dB; these were not measured again on the finger form. The design notes give the model records (a radar frame and the
compression curve).

Sequencer
---------

=============================================  ==========  ===========  ======
Figure                                         Limit       Value        Source
=============================================  ==========  ===========  ======
Failed checks of the bench around the model    0           0 of 51,839  model
Unknown outputs after reset (Icarus)           0           0            RTL
Setup slack, slow and fast corners, 5% derate  >= 0        1.088 ns     flow
Hold slack, slow and fast corners, 5% derate   >= 0        0.143 ns     flow
Router and antenna violations                  0           0            flow
=============================================  ==========  ===========  ======

The count of checks comes from ``signoff sim signoff/tr_switch.toml sequencer_tb`` of 2026-12-24, with
the model's defaults of the current core, and the other figures from the sign-off run of commit 77f023c.
The routed sequencer has 97 cells (1602 um2) in a 3320 um2 core. The kit's minimal DRC deck, run once
on it outside the sign-off, reports only global density rules, which the chip's fill must meet.

Not met, not run
----------------

* The rated maximum input power (13.3 to 14.2 dBm) is under the 15 dBm aimed at, set by the oxide of the
  off TX shunt; no row of the specification holds it (design notes, Rated input power).
* After a 20 dBm burst the receive loss does not settle within 20 ns (the project's row); it stands in
  signoff/pending with its two body-offset rows and three diagnostic runs.
* The model's loss agrees with the transistors to 0.0001 dB because both come from the same block
  two-ports at 10 GHz; its settling and its isolation in the break were not compared again.
* The model's tanh compresses more softly than the switch. At tt it understates compression above P1dB
  (2.9 dB against 8.8 dB on transistors at 24 dBm), and its P1dB, from 3 ns runs, is 0.75 dB above the
  compression bench's (design notes, Behavioural model).
* At the crossing slow_bcs (slow devices, 85 C, 2.97 V, the passives' best case), outside CI, the loss in
  receive at 50 pH is 2.97 dB, 0.03 dB under the limit (design notes, Crossings on the isolated core).
* The extraction has capacitance only; wire and poly resistance of the core are not simulated, nor the
  inductance of the return straps.
* The merged-ground figures (isolation 25.5 dB at slow_hot, 50 pH) come from one hand run of the
  sign-off's transmit deck.
