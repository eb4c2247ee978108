* ileff supply power: resistors on a supply and on two inputs
* expected: 1.8^2/1G + 1.8^2/2G = 3.24 nW + 1.62 nW = 4.86 nW; the input at 0 V adds nothing

Vdd vdd 0 1.8
Rdd vdd 0 1e9
Vin_a in_a 0 1.8
Ra in_a 0 2e9
Vin_b in_b 0 0
Rb in_b 0 1e9

.control
set num_threads=1
op
{{measures}}
.endc
.end
