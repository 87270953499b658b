angle-throw datasheet
=====================

X-band single-pole double-throw transmit/receive switch with a loopback path, hard IP on IHP SG13G2.
One antenna port (ANT) serves a transmitter (TX) and a receiver (RX) from 9 to 11 GHz; a loopback path
runs the transmitter into the receiver at about -20 dB for production test. A break-before-make
sequencer on the 1.2 V logic supply sets the mode from two pins.

Where the figures come from
---------------------------

Unless a line says otherwise, every figure here comes from the sign-off runs ``signoff run
signoff/tr_switch.toml`` and ``signoff run signoff/rf_core.toml`` of 2026-12-23, made in the work tree
whose sources are those of commit c9d191b, and every plot from the run folders of the first of them by
``make datasheet-plots`` (scripts/datasheet_plots.py). Each figure is marked by its source:

* **extracted**: the RF core from its extracted layout (capacitance only, no wire or poly resistance),
  with the level shifters, port matches and sequencer from their schematics and netlists, and estimated
  loads (12 fF a port route, 10 fF a gate route) for the routes outside the core;
* **model**: the behavioural model (model/tr_switch_model.sv) at the parameters that its command bench
  took from block simulations at the same corner;
* **flow**: the sequencer as routed by the stock OpenROAD flow.

No figure here comes from the schematic of the RF core alone.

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
Inductors of the port matches      Lumped, Q = 10 at 10 GHz, outside the drawn core (0.650 nH at TX and RX,
                                   0.601 nH at ANT)
Reset hold after power-up          rst_n low for 20 us after both supplies are valid; bias is at 98.9% or more
                                   of its final value at that release at every corner (extracted)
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

================================================  ==========  ===============  =================  =================  ===============  =========
Figure                                            Limit       tt               slow_cold          slow_hot           fast_hot         Source
================================================  ==========  ===============  =================  =================  ===============  =========
Insertion loss ANT-TX, transmit (dB)              <= 3.0      **3.75 / 3.75**  **3.95 / 3.77**    **4.49 / 4.40**    **3.71 / 3.87**  extracted
Insertion loss ANT-RX, receive (dB)               <= 3.0      **3.75 / 3.75**  **3.95 / 3.77**    **4.49 / 4.40**    **3.71 / 3.87**  extracted
Isolation TX-RX, transmit, 10 GHz (dB)            >= 25       29.4 / 34.8      28.7 / 30.5        26.0 / 29.3        29.6 / 42.9      extracted
Return loss ANT (dB)                              >= 10       14.5 / 12.4      15.0 / 13.5        13.3 / 12.2        13.3 / 11.2      extracted
Return loss TX in transmit, RX in receive (dB)    >= 10       17.0 / 15.7      13.7 / 17.0        14.2 / 14.8        16.8 / 13.9      extracted
Loopback gain TX-RX, 10 GHz, ANT 50 ohm (dB)      -24 to -16  -23.7 / -18.2    **-25.3** / -18.5  **-31.4** / -19.8  -22.9 / -18.1    extracted
Loopback gain TX-RX, 10 GHz, ANT open (dB)        -24 to -16  -21.8 / -17.9    -22.4 / -17.9      **-24.7** / -18.7  -21.5 / -18.1    extracted
Input P1dB at TX, transmit, 10 GHz (dBm)          >= 15       26.8             24.9               25.5               28.0             extracted
Junction forward bias of 0.5 V, input (dBm)       printed     19.5             18.7               18.2               20.2             extracted
Switch-device oxide at 3.3 V, input (dBm)         printed     20.2             20.3               19.9               19.6             extracted
Settling to 0.1 dB, transmit to receive (ns)      <= 20       9.5              12.2               17.5               8.3              extracted
Settling to 0.1 dB, receive to transmit (ns)      <= 20       9.2              11.4               14.7               8.0              extracted
Loss error 20 ns after loopback to transmit (dB)  printed     0.05             0.07               0.10               0.04             extracted
Modes that do their job (of 4)                    >= 4        **2**            **2**              **2**              **2**            extracted
Gates at reset level after power-up (of 7)        >= 7        7                7                  7                  7                extracted
Model against transistors, loss ANT-TX (dB)       <= 0.3      0.010            0.013              0.014              0.008            model
================================================  ==========  ===============  =================  =================  ===============  =========

* **Rated maximum input power: 18.2 dBm** at TX in transmit, the lowest over the corners of P1dB, the
  input at which an RF node or return is first forward-biased by 0.5 V, and the input at which a switch
  device's oxide first reaches 3.3 V. Junction bias sets it at every corner but fast_hot, where the
  oxide does (19.6 dBm). These come from 3 ns runs of the compression bench, which leave out the slow
  self-bias of the DC blocks.
* **Modes.** The sequence bench counts a through path as doing its job at 3.0 dB of loss or less, so
  transmit and receive are not counted; isolate and loopback are.
* **Quiescent current** from both supplies at tt with the clock stopped: 16.6 uA (limit 50 uA,
  extracted).
* **Mismatch** (10 samples at tt, extracted): loopback gain from -23.89 to -17.92 dB over both returns
  and ANT loads; every power-up sample holds all seven gates at their reset level, with bias at 99.5% or
  more of its final value at the release.
* **Level-shifter oxide.** The level-shifter devices carry the full vdd, so their gate oxide sees 3.63 V
  at fast_hot in the powerup bench and 3.70 V while switching in the sequence bench, above the 3.3 V of
  the process. This is an open reliability item; a stacked driver would close it.
* **Drawn core.** 671 by 269 um (180,687 um2); zero DRC errors in the kit's deck and an LVS match.

Plots
-----

.. figure:: datasheet_sparams.png

   Insertion loss of transmit and receive and the loopback gain (ANT at 50 ohm) from 9 to 11 GHz at the
   four corners, with 1 pH (solid) and 50 pH (dashed) of return. Extracted core, sign-off run at commit
   c9d191b, from the curves that the S-parameter benches write.

.. figure:: datasheet_compression.png

   Loss ANT-TX in transmit at 10 GHz against the available input power at TX, at the four corners, with
   the compression bench's 50 pH return. Extracted core, sign-off run at commit c9d191b; each point is a
   1 ns Fourier fit at the end of a 3 ns run.

.. figure:: datasheet_switching.png

   Loss ANT-RX against time after the make edge of a change from transmit to receive, at the four
   corners, from 1 ns fits of the sequence bench's 9 GHz tone. The grey line is the 20 ns settling limit.
   Extracted core with the synthesised sequencer, sign-off run at commit c9d191b.

.. figure:: datasheet_loopback.png

   Loopback gain TX-RX at 10 GHz at the four corners, for 1 pH and 50 pH of return and ANT at 50 ohm and
   open; the grey band is the -24 to -16 dB window. Extracted core, sign-off run at commit c9d191b.

.. figure:: rf_core_layout.png

   The drawn RF core (layout/rf_core.tcl) of commit c9d191b, metals, MIM, active and poly only, drawn
   by layout/rf_core_png.py (``make layout-png``).

Behavioural model
-----------------

model/tr_switch_model.sv is a real-number SystemVerilog model with the ports of the switch, the RF
amplitudes as reals. Its parameters at each corner come from the model bench (``model`` in the sign-off):
per-mode S21 at 10 GHz from the cascade of the block two-ports (port matches and the core block cut at
tx_node, ant_node and rx_node), a tanh compression set by the simulated P1dB, and a delay and first-order
time constant behind the make edge. Parameters at the four corners (model, sign-off run at commit
c9d191b):

=========  ===================  ==========  ============  ==========
Corner     Loss ANT-TX (dB)     P1dB (dBm)  Delay (ns)    Tau (ns)
=========  ===================  ==========  ============  ==========
tt         3.524                26.83       0.52          1.81
slow_cold  3.681                25.02       1.43          1.97
slow_hot   4.292                25.57       1.64          2.30
fast_hot   3.526                28.03       0.04          1.71
=========  ===================  ==========  ============  ==========

The model's switching parameters come from one make edge that starts from a settled operating point, so
the model settles sooner than the sequence bench above (about 7 ns at tt); its isolation TX-RX in
isolate is 4.6 dB above the transistors' at tt; and in the break it gives isolate's loss where the
transistors pass TX-ANT at about 12 dB. The design notes give the model records (a radar frame and the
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

* Insertion loss (3.71 to 4.49 dB against 3.0 dB) and loopback gain at slow corners with 1 pH of return
  are missed on the extracted core; the attempts are in the design notes, and the rows stand in
  signoff/pending with their best figures.
* The power-up bench stops at the crossing slow_cold_high (ss, 3.63 V, 1.32 V, -20 C) and in 6 of 10
  mismatch samples at slow_cold at its 50 ns step; private runs at a 5 ns step ran through with all
  seven gates at their reset level (design notes), but the sign-off does not show start-up there.
* The extraction has capacitance only; wire and poly resistance of the core are not simulated.
