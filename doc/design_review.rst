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
