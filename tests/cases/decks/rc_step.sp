* ileff rc step: ideal steps through 1 kohm rising and 2 kohm falling into 1 pF
* expected at 50%: 0.6931 ns rising and 1.3863 ns falling (tau ln 2)
* expected 20% to 80%: 1.3863 ns rising and 2.7726 ns falling (tau ln 4)

Vin in 0 pwl(0 0 1e-9 0 1.000001e-9 1 30e-9 1 30.000001e-9 0)
Bdrive in out I = (v(in) - v(out)) / (v(in) > v(out) ? 1000 : 2000)
Cout out 0 1e-12

.control
set num_threads=1
tran 1e-12 60e-9 0 1e-12
{{measures}}
.endc
.end
