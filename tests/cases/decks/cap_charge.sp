* ileff cap charge: a 2 fF capacitor on a 1.8 V ramp, up and down
* expected: 3.6 fC each way, 2 fF by charge over swing

Vin_A in 0 pwl(0 0 1e-10 0 2e-10 1.8 1e-9 1.8 1.1e-9 0)
Cpin in 0 2e-15

.control
set num_threads=1
tran 1e-12 2e-9 0 1e-12
{{measures}}
.endc
.end
