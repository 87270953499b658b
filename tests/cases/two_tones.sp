two tones of known amplitude for the tone fit tests
* a: 0.3 V at 9 GHz and 0.1 V at 10 GHz on 1.5 V, b: the amplitudes swapped
* on 0.2 V, c: a 50 ps edge at 0.73 ns that breaks the time step up
v9a a1 0 sin(1.5 0.3 9e9)
v10a a a1 sin(0 0.1 10e9)
v9b b1 0 sin(0.2 0.1 9e9)
v10b b b1 sin(0 0.3 10e9)
vc c 0 pulse(0 1 0.73n 50p 50p 1n 10n)
rc c d 1k
cd d 0 20f
.control
set num_threads=1
tran 5p 2.5n 0 5p
wrdata two_tones.txt v(a) v(b) v(d)
.endc
.end
