Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand calculation and small linear models, and no
circuit was simulated at that stage. The plan was fixed as below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Insertion loss at slow_hot came to 2.96 to 3.02 dB at the band edges. Chokes of 1 to 2 kohm cost
       0.1 to 0.2 dB each, the gate rppd of the on series device is a 2 kohm shunt at RF, and a 3 ns node
       time constant held the DC blocks to 1.5 to 3 pF, which forced larger inductors.
     - serious
     - 20 pF DC blocks sized for switching charge, 10 to 20 kohm chokes, gate rppd counted in the loss
       budget
     - rows il_transmit and il_receive at every corner (benches sparams_transmit and sparams_receive), and
       the settle rows with the final loss taken from a reference run
   * - 2
     - Loopback gain at slow_hot came to -25.1 to -27.5 dB. 24 um loop switches were as large as the whole
       series arm, the leak through the two off series devices arrives at about 170 degrees and subtracts,
       and both ports are detuned in loopback.
     - serious
     - 130 um loop switches, 640 um ANT shunt, a series arm near 300 ohm, and an attenuator centred on the
       whole path with the leak included
     - rows loopback_gain at every corner and loopback_gain_mismatch (bench sparams_loopback)
   * - 3
     - CI time. The sequence bench at a 1 ps step over 300 to 400 ns takes 25 to 35 minutes a corner, and
       four corners exceed what 8 cores give in 30 minutes.
     - serious
     - 5 ps maximum step, tones gated to the measurement windows, 1 ns Fourier fits, and a make target
       that repeats the run at 1 ps
     - the wall time that CI prints (about 11 minutes on 8 cores), and ``make sequence-fine``, whose
       1 ps run does not finish yet (design notes)
   * - 4
     - Gate oxide. With reset in isolate, the 0.45 um shunt devices saw about 3.5 V while bias charged at
       power-up, and the level-shifter devices see the full 3.63 V at fast_hot.
     - serious
     - reset holds every gate low, rst_n stays low 20 us after the supplies, full-supply devices are at
       rated length, and the benches print the worst gate-oxide voltage. The 3.63 V on the level shifters
       stays an open reliability item that a stacked driver would close.
     - rows startup and startup_mismatch (bench powerup, both supply orders), and gate_stress_v printed
       by powerup and sequence at fast_hot
   * - 5
     - Leaving loopback raises more gate width than it drops, about 2 to 5 pC into bias, which moves bias
       by 40 to 90 mV for several microseconds.
     - minor
     - no row covers this transition. The sequence bench prints the loss error 20 ns after loopback to
       transmit, the datasheet states it, and the bypass grows if it exceeds 0.1 dB.
     - figure settle_from_loopback_error_db of bench sequence
   * - 6
     - The rhigh chokes are 1.39 times nominal at wcs and -20 C, which stretched the node time constant.
     - minor
     - covered by fix 1, because the DC blocks and not the chokes hold the nodes
     - settle rows at slow_cold

Isolation, return loss, compression, off-device margin, break-before-make with a change during dead time,
quiescent current and the level-shifter states at power-up were worked through by the reviewers and found
sound. Each is still held by its own row here.

Review of the first circuit
---------------------------

The first circuit was read as netlists, benches and waveforms after it landed, and its sign-off run was
repeated on a clean clone. Probe decks were run one corner at a time. The findings below changed the
conditions of the locked rows: the small-signal rows now hold at a return inductance of 1 pH and 50 pH, and
the loopback rows also with ANT at 50 ohm and open. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - Isolation and loss rested on the benches' shared 50 pH return. With 1 pH isolation TX-RX in
       transmit was 24.3 dB at slow_hot, and with 100 pH loss was 3.38 dB at slow_hot. The shunts were too
       weak against the off series device, and the return cancelled part of it.
     - serious
     - shunts sized for isolation with no help from the return, the return is the bench parameter
       ``l_return``, and the datasheet states the return that the figures assume
     - rows il_transmit, il_receive, isolation_transmit and return_loss_* at l_return 1 pH and 50 pH at
       every corner, and ``make return-sweep`` (1 to 200 pH, design notes)
   * - 8
     - Loopback gain was not set by the attenuator. At slow_hot it was -27.2 dB with 1 pH and ANT at
       50 ohm, -16.8 dB with 100 pH and -20.9 dB with ANT open, because the ANT shunt did not hold ant_node
       at AC ground and the leak through the off series devices was as large as the attenuator path.
     - serious
     - ant_node held at AC ground in loopback, attenuator centred on its own path, ANT terminated in
       ``r_ant`` in the loopback bench
     - rows loopback_gain and loopback_gain_mismatch at both returns and r_ant 50 ohm and 1e6, every
       corner and 10 samples
   * - 9
     - The 21 pF DC blocks carried a bottom plate to substrate that cap_cmim leaves out. With the kit's RF
       MIM model loss was 3.23 dB at tt and 3.53 dB at slow_hot.
     - serious
     - DC blocks on the kit's RF MIM model (cap_rfcmim), sized to the switching charge and absorbed in the
       match, and a loss budget by element at slow_hot before resizing
     - il_* and return_loss_* rows with the plates in, and the loss budget in the design notes
   * - 10
     - At power-up bias charged with a time constant of about 19 us at slow_cold, so at the 20 us reset
       release it stood at 74% of its final value.
     - serious
     - bias reaches 95% by the stated reset release at every corner, and the powerup bench prints bias and
       the RF-node levels at that time
     - bench powerup at every corner and 10 samples (figures bias_at_release_pct and the RF-node levels)
   * - 11
     - The P1dB of 26 to 27.5 dBm rested on the kit's weak forward-biased junction model, and above about
       20 dBm the off gates' oxide passed 3.3 V.
     - minor
     - the compression bench also prints the input power at the first 0.5 V of junction forward bias and
       at the first 3.3 V across a switch device's oxide
     - bench compression at every corner (figures p_junction_dbm and p_oxide_dbm, printed)
   * - 12
     - The 1 ps repeat of the sequence bench stopped at 288.6 ns, so its agreement with the 5 ps step of CI
       was not shown. Mode pin to settled loss takes about 36 ns at tt.
     - minor
     - the finer-step repeat finishes and its agreement is recorded, and the mode-pin latency is stated
       beside the settling row
     - ``make sequence-fine``, recorded in the design notes
   * - 13
     - Stale sizing comments on the gate nets of the series and shunt devices.
     - minor
     - comments follow the sizes
     - reading of the leaves

Review of the drawn core
------------------------

The drawn core, the model, the sequencer's bench and flow and the datasheet were read after they landed,
and CI was repeated on a clean clone with an empty HOME. Probe decks were run one corner at a time on
copies of the sign-off decks, and the loss floor of the architecture was searched in private copies. No
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The loss figures rested on a model effect. The sg13_hv_nmos card sets the bulk and well
       resistances per device, so one instance of many fingers keeps its junctions behind about 2 kohm,
       and merging the extracted fingers into one device hid them. On the transmit deck at tt, 3.75 dB
       merged against 8.90 dB finger by finger in the review's probe.
     - serious
     - every switch device is simulated as copies of one finger (ng = 1, m = fingers) with its drawn
       junction areas, in the leaves and in the extraction; the merged form is printed only as the kit's
       pre-layout estimate; bodies floated on the isolated p-well in the redesign that follows
     - every transistor row on the finger-form extraction; the record of both forms in the design notes
       (Device form)
   * - 15
     - CI failed on a loaded machine: compression and sequence at slow_cold passed their 30-minute limits
       (2313 s for the whole run).
     - serious
     - every bench under a third of its limit, the compression sweep coarse and then fine around its
       onsets, CI under 20 minutes on 8 cores
     - the wall time of each bench in the sign-off log and the CI wall time, recorded in the design notes
       (Bench time)
   * - 16
     - The powerup bench read a failed level as a pass: four mismatch samples at slow_cold ended with bias
       at about 2 mV and printed 1000%, the start value of the bench's search.
     - serious
     - the bench fails a final bias outside what the divider can give, and the cause of the 2 mV point is
       found and mended
     - bench powerup at slow_cold with 10 samples, recorded in the design notes (Power-up)
   * - 17
     - With honest junctions and the Q = 10 matches no design found reaches 3.0 dB at slow_hot; the best
       probe gave 3.83 / 3.84 dB with 4 um fingers and smaller devices. The on-resistance at half the
       supply of gate drive and the inductors set the floor together.
     - serious
     - re-size and redraw on the isolated p-well with 2 to 4 um fingers and floating bodies and deep
       n-wells, three recorded attempts, and the floor analysis if the row is still missed
     - rows il_transmit, il_receive and il_transmit_extracted on the finger-form extraction of the
       isolated core: met at every corner and both returns, worst 2.84 dB ANT-TX and 2.90 dB ANT-RX at
       slow_hot with 50 pH; the loss budget at the chosen point (design notes, Isolated core)
   * - 18
     - Loopback gain at slow_cold and slow_hot with 1 pH was -25.3 and -31.4 dB, because the leak through
       the off series devices nearly cancelled the loop path.
     - serious
     - loopback re-centred on the redesigned core, with an ANT shunt that the loss search may not shrink
       below what loopback needs
     - rows loopback_gain and loopback_gain_mismatch at both returns and ANT loads: met on the isolated
       core (-17.4 to -21.6 dB over corners, returns and ANT loads); the leak through the off series
       devices stays only 6.6 to 14.4 dB under the loop path at the slow corners with 1 pH (design notes,
       Isolated core)

Review of the body-floated plan
-------------------------------

Before the core is re-sized on the isolated p-well, its body plan was read against the specification and
the landed finger-form project, with hand calculations from the kit's model files. The first finding was
then measured on one isolated device, and findings 22 to 24 come from the landed sign-off run and a
clean clone. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A body fed from mid-rail holds every source/drain junction at 0 V, so the junctions of an off
       device forward-bias at modest swings: 0.53 V at 0.75 V of node peak and 0.86 V at 1.5 V on one
       isolated device of 12 fingers of 4 um, its body pumped down to 1.41 V. The compression bench
       measured junctions against vss and would not have seen it.
     - serious
     - each switch device's body follows its gate through a drive of its own (body_drive): vss when
       off, mid-rail from a tap with its own bypass when on, fed through 2.4 kohm; the compression
       bench measures every junction against its own body net
     - bench body_drive and body_drive_twoport in signoff/iso_switch.toml (Ron, off capacitances,
       body level 20 ns after each edge); ``make body-records`` on the isolated device at 15 and 20 dBm;
       tests of measure.compression with a known body offset (design notes, Body drive and Junctions
       against their own body)
   * - 20
     - A false operating point passes quietly: the isolated device at slow_hot can land with its body at
       -2.8 V and its deep n-well at 7.3 V, where the off junctions carry less capacitance, so loss and
       isolation look better.
     - serious
     - every body and deep n-well starts from a nodeset at its feed level; every bench with floating
       bodies prints the worst body and deep n-well offset from its feed (measure.bodies), and a project
       row fails it beyond 10 mV
     - the offset rows of signoff/iso_switch.toml; a test of measure.bodies whose case is the false
       point; a copy of the slow_hot two-port without nodesets printed 4287 mV
   * - 21
     - With 20 kohm feeds the body and deep n-well of a 200 um device settle in 26 to 36 ns at the slow
       corners, and a 20 dBm transmit burst pumps the off bodies; the sequence bench's small tones never
       show it.
     - serious
     - 2.4 kohm feeds in the drive (body within 13 mV of its level 20 ns after an on edge, within 0.001
       mV after an off edge, at tt and slow_hot); a sequence case in which a 20 dBm burst ends at the
       mode-pin change
     - rows body_drive_settled_on and body_drive_settled_off; bench sequence_burst and its row
       burst_settle_to_receive at every corner; on the isolated core the drive's feeds are 3.4 kohm
       (bodies within 50 mV 15 ns after an edge at slow_cold) and the tap sits at 0.365 of vdd
   * - 22
     - The settle rows had no value at slow_hot: the receive loss sat 0.10 dB above its reference for
       the whole window, a flat offset rather than a tail.
     - serious
     - traced with a 5 us dwell: the net switching charge lifts the whole bias network by about 12 mV,
       which the divider brings down with a 9 us time constant; a bias regulator that sinks and sources
       (0.3 to 0.5 kohm) now holds bias, at 15.7 uA of quiescent current
     - ``make settle-dwell``; rows settle_to_receive and settle_to_transmit at slow_hot (14.5 and 11.7
       ns); idle_current (32.3 uA at tt)
   * - 23
     - .ci/run failed at once on a system whose python3 is the Debian Python: pytest was missing and pip
       refused to install it (externally managed environment).
     - moderate
     - the Python packages go into a virtual environment, build/venv, made by ``make venv`` with the
       system's packages visible; .ci/run installs python3-venv where the venv module is missing and
       puts the venv first in PATH
     - .ci/run on a clean clone with an empty HOME and /usr/bin first in PATH
   * - 24
     - The pending rows ci_time and typical_time were stale: on a clean clone with nothing else running
       .ci/run took 794 s and ``make typical`` 221 s.
     - minor
     - time rows come from a run with nothing else on the machine, and go once met
     - the CI wall time that .ci/run prints, and the make typical time in the design notes (Bench time)
   * - 25
     - The shipped model's defaults gave 3.52 dB of loss ANT-TX against 2.00 dB on transistors at tt.
     - serious
     - defaults regenerated from the model bench's tt run of the current core
     - row model_defaults_agreement
