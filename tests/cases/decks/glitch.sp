* ileff glitch: an output pulse before the input edge, then the true output edge
* input rises 5 to 6 ns (50% at 5.5 ns); output pulses 1 to 2 ns, then rises 6 to 7 ns
* expected from the edge: delay 1.0 ns, 20% to 80% slew 0.6 ns, 99% settle 1.49 ns

Vin in 0 pwl(0 0 5e-9 0 6e-9 1)
Vout out 0 pwl(0 0 1e-9 0 1.5e-9 1 2e-9 0 6e-9 0 7e-9 1)

.control
set num_threads=1
tran 1e-12 10e-9 0 1e-12
{{measures}}
.endc
.end
