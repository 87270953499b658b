angle-throw datasheet
=====================

X-band single-pole double-throw transmit/receive switch with a loopback path, hard IP on IHP SG13G2.
One antenna port (ANT) serves a transmitter (TX) and a receiver (RX) from 9 to 11 GHz; a loopback path
runs the transmitter into the receiver at about -20 dB for production test. A break-before-make
sequencer on the 1.2 V logic supply sets the mode from two pins.

Where the figures come from
---------------------------

Unless a line says otherwise, every figure here comes from the sign-off run ``signoff run
signoff/tr_switch.toml`` that .ci/run made on 2026-12-24 in a clean clone of commit 87d9b77, and every plot
from its run folders by ``make datasheet-plots`` (scripts/datasheet_plots.py). signoff's own tables call
every row "on the schematic", its wording for a configuration of kind models; the RF core of every run is
its extraction. Each figure
is marked by its source:

* **extracted**: the RF core from its extracted layout (capacitance only, no wire or poly resistance),
  every switch device finger by finger as copies of one finger with its extracted junction areas, with
  the level shifters, port matches and sequencer from their schematics and netlists, and estimated
  loads (12 fF a port route, 10 fF a gate route) for the routes outside the core;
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
Return inductance                  The small-signal figures hold for 1 pH and for 50 pH from the IP's vss to
                                   the chip ground, each given. With 100 pH or more, loss, isolation and
                                   loopback miss their limits (design notes, return sweep): the chip must give
                                   the IP a return of 50 pH or less.
ANT load in loopback               50 ohm and open, each given
Inductors of the port matches      Lumped, Q = 10 at 10 GHz, outside the drawn core (0.510 nH at TX and RX,
                                   0.521 nH at ANT)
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
Insertion loss ANT-TX, transmit (dB)                <= 3.0      **4.69 / 4.56**    **5.11 / 4.64**    **5.74 / 5.39**    **4.49 / 4.77**  extracted
Insertion loss ANT-RX, receive (dB)                 <= 3.0      **4.69 / 4.56**    **5.11 / 4.64**    **5.74 / 5.39**    **4.49 / 4.77**  extracted
Isolation TX-RX, transmit, 10 GHz (dB)              >= 25       36.8 / 30.1        36.0 / 28.3        34.0 / 28.0        37.2 / 31.2      extracted
Return loss ANT (dB)                                >= 10       14.6 / 13.2        14.3 / 14.9        12.9 / 12.9        12.7 / 11.0      extracted
Return loss TX in transmit, RX in receive (dB)      >= 10       13.5 / 12.8        13.2 / 13.7        11.4 / 11.9        12.3 / 11.0      extracted
Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB)        -24 to -16  -23.9 / -17.1      **-24.7** / -17.2  **-27.0** / -17.6  -23.5 / -17.2    extracted
Loopback gain TX-RX, 10 GHz, ANT open (dB)          -24 to -16  -23.6 / -17.2      **-24.4** / -17.3  **-26.3** / -17.7  -23.2 / -17.2    extracted
Input P1dB at TX, transmit, 10 GHz (dBm)            >= 15       21.3               17.3               17.2               23.7             extracted
Junction forward bias of 0.5 V, input (dBm)         printed     22.1               21.2               21.0               22.8             extracted
Switch-device oxide at 3.3 V, input (dBm)           printed     18.5               18.1               17.8               18.5             extracted
Settling to 0.1 dB, transmit to receive (ns)        <= 20       8.9                11.3               14.5               7.6              extracted
Settling to 0.1 dB, receive to transmit (ns)        <= 20       8.2                9.9                11.7               7.3              extracted
Settling into receive after a 20 dBm burst (ns)     <= 20       8.8                11.3               14.2               7.5              extracted
Loss error 20 ns after loopback to transmit (dB)    printed     0.04               0.05               0.07               0.03             extracted
Modes that do their job (of 4)                      >= 4        **2**              **2**              **2**              **2**            extracted
Gates at reset level after power-up (of 7)          >= 7        7                  7                  7                  7                extracted
Model against transistors, loss ANT-TX (dB)         <= 0.3      0.021           0.026           0.027           0.017         model
==================================================  ==========  =================  =================  =================  ===============  =========

The row of the burst is the project's own: a 20 dBm burst at TX ends at the mode-pin change to receive,
and the receive loss is timed from the make edge as in the settling rows.

The loss row is missed at every corner. The core has not been re-sized for the finger form yet, only its
port matches were tuned again. On the same core with the earlier matches, the merged form (the kit's
pre-layout estimate) gave 3.75 / 3.75 dB at tt and 4.49 / 4.40 dB at slow_hot. The floor that the
design review analysed for the redesign on the isolated p-well lies above 3.0 dB at slow_hot, set
together by the on-resistance at a gate drive of half the supply and the Q = 10 inductors; a gate drive
above vdd would lift it, which this specification does not include.

* **Rated maximum input power: 17.2 dBm** at TX in transmit, the lowest over the corners of P1dB, the
  input at which an RF node or return is first forward-biased by 0.5 V against its body (vss in this
  core), and the input at which a switch device's oxide first reaches 3.3 V. P1dB sets it at slow_hot
  and slow_cold, the oxide at tt and fast_hot. These come from 3 ns runs of the compression bench, which leave out the slow
  self-bias of the DC blocks.
* **Modes.** The sequence bench counts a through path as doing its job at 3.0 dB of loss or less, so
  transmit and receive are not counted; isolate and loopback are.
* **Quiescent current** from both supplies at tt with the clock stopped: 32.3 uA (limit 50 uA,
  extracted), of which the bias regulator takes 15.7 uA.
* **Bias regulator.** The bias divider holds an error amplifier that sinks and sources current on bias
  (0.3 to 0.5 kohm of output resistance), so the charge that a mode change leaves on the RF nodes is
  gone within nanoseconds. Without it the loss at slow_hot stayed 0.1 dB high for microseconds (design
  notes, Settling offset at slow_hot).
* **Mismatch** (10 samples at tt, extracted): loopback gain from -24.10 to -17.11 dB over both returns
  and ANT loads (samples 1, 3, 4 and 5 miss at 1 pH with ANT at 50 ohm); every power-up sample holds all
  seven gates at their reset level, with bias at its final value at the release. The regulator's input
  pair can put two samples 25 mV apart in bias (slow_cold, design notes, Power-up).
* **Level-shifter oxide.** The level-shifter devices carry the full vdd, so their gate oxide sees 3.63 V
  at fast_hot in the powerup bench and 3.70 V while switching in the sequence bench, above the 3.3 V of
  the process. This is an open reliability item; a stacked driver would close it.
* **Drawn core.** 671 by 269 um (180,687 um2); zero DRC errors in the kit's deck and an LVS match
  (``signoff run signoff/rf_core.toml``, run by CI on the same sources). The isolated switch device
  (655 um2) and its body drive (325 um2) pass both in ``signoff run signoff/iso_switch.toml``.

Plots
-----

.. figure:: datasheet_sparams.png

   Insertion loss of transmit and receive and the loopback gain (ANT at 50 ohm) from 9 to 11 GHz at the
   four corners, with 1 pH (solid) and 50 pH (dashed) of return. Extracted core, sign-off run of .ci/run at commit
   87d9b77, from the curves that the S-parameter benches write.

.. figure:: datasheet_compression.png

   Loss ANT-TX in transmit at 10 GHz against the available input power at TX, at the four corners, with
   the compression bench's 50 pH return. Extracted core, sign-off run of .ci/run at commit 87d9b77; each point is a
   1 ns Fourier fit at the end of a 3 ns run.

.. figure:: datasheet_switching.png

   Loss ANT-RX against time after the make edge of a change from transmit to receive, at the four
   corners, from 1 ns fits of the sequence bench's 9 GHz tone. The grey line is the 20 ns settling limit.
   Extracted core with the synthesised sequencer, sign-off run of .ci/run at commit 87d9b77.

.. figure:: datasheet_loopback.png

   Loopback gain TX-RX at 10 GHz at the four corners, for 1 pH and 50 pH of return and ANT at 50 ohm and
   open; the grey band is the -24 to -16 dB window. Extracted core, sign-off run of .ci/run at commit 87d9b77.

.. figure:: rf_core_layout.png

   The drawn RF core (layout/rf_core.tcl) with its bias regulator, at commit 87d9b77, metals, MIM, active and poly only, drawn
   by layout/rf_core_png.py (``make layout-png``).

Behavioural model
-----------------

model/tr_switch_model.sv is a real-number SystemVerilog model with the ports of the switch, the RF
amplitudes as reals. Its parameters at each corner come from the model bench (``model`` in the sign-off):
per-mode S21 at 10 GHz from the cascade of the block two-ports (port matches and the core block cut at
tx_node, ant_node and rx_node), a tanh compression set by the simulated P1dB, and a delay and first-order
time constant behind the make edge. Parameters at the four corners (model, sign-off run of .ci/run at
commit 87d9b77):

=========  ===================  ==========  ============  ==========
Corner     Loss ANT-TX (dB)     P1dB (dBm)  Delay (ns)    Tau (ns)
=========  ===================  ==========  ============  ==========
tt         4.310                21.34       0.12          1.65
slow_cold  4.586                17.62       0.86          1.78
slow_hot   5.322                17.61       0.84          2.09
fast_hot   4.249                23.73       0.00          1.52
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
Failed checks of the bench around the model    0           0 of 51,102  model
Unknown outputs after reset (Icarus)           0           0            RTL
Setup slack, slow and fast corners, 5% derate  >= 0        1.088 ns     flow
Hold slack, slow and fast corners, 5% derate   >= 0        0.143 ns     flow
Router and antenna violations                  0           0            flow
=============================================  ==========  ===========  ======

The routed sequencer has 97 cells (1602 um2) in a 3320 um2 core. The kit's minimal DRC deck, run once
on it outside the sign-off, reports only global density rules, which the chip's fill must meet.

Not met, not run
----------------

* Insertion loss (4.49 to 5.74 dB against 3.0 dB) is missed at every corner, and the loopback gain at
  slow_cold and slow_hot with 1 pH of return, on the finger-form extraction. Each stands in
  signoff/pending with its best figure.
* The return sweep and the crossings' small-signal figures in the design notes were made on the merged
  form and have not been repeated on the finger form.
* The extraction has capacitance only; wire and poly resistance of the core are not simulated.
