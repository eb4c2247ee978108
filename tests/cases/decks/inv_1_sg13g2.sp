* ileff second deck: sg13g2_inv_1 pin charge, leakage, delay and slew, typical 25 C
* written apart from the characteriser; two copies of the cell, each with its own supply
* input ramps of 0.1 ns full swing (0.06 ns from 20% to 80%), output load 2 fF
* Xrise sees A rise from 0 V and Xfall sees A fall from 1.2 V, each from its operating point

{{models}}
.include "{{netlist}}"

Vddrise vddrise 0 1.2
Vddfall vddfall 0 1.2
Varise arise 0 pwl(0 0 10e-12 0 110e-12 1.2)
Vafall afall 0 pwl(0 1.2 10e-12 1.2 110e-12 0)

* ports: Y A VDD VSS
Xrise yrise arise vddrise 0 sg13g2_inv_1
Xfall yfall afall vddfall 0 sg13g2_inv_1
Crise yrise 0 2e-15
Cfall yfall 0 2e-15

.temp 25
.options noinit

.control
set num_threads=1

* leakage at gmin 1e-16 (the PSP models draw gate current from A held high)
option gmin=1e-16
op
let leak_low = 1.2 * -vddrise#branch
let leak_high = 1.2 * -vddfall#branch + 1.2 * -vafall#branch
echo "ileff: leak_low = $&leak_low"
echo "ileff: leak_high = $&leak_high"
destroy all

* input charge over the swing, to 3 ns
option gmin=1e-12
tran 1e-12 3e-9 0 1e-12
meas tran qrise integ i(varise) from=0 to=3e-9
meas tran qfall integ i(vafall) from=0 to=3e-9
let cap_rise = -qrise / 1.2
let cap_fall = qfall / 1.2
echo "ileff: cap_rise = $&cap_rise"
echo "ileff: cap_fall = $&cap_fall"

* delay at 50% and output slew from 20% to 80%, seconds
meas tran delay_fall trig v(arise) val=0.6 rise=1 targ v(yrise) val=0.6 fall=1
meas tran delay_rise trig v(afall) val=0.6 fall=1 targ v(yfall) val=0.6 rise=1
meas tran slew_fall trig v(yrise) val=0.96 fall=1 targ v(yrise) val=0.24 fall=1
meas tran slew_rise trig v(yfall) val=0.24 rise=1 targ v(yfall) val=0.96 rise=1
echo "ileff: delay_fall = $&delay_fall"
echo "ileff: delay_rise = $&delay_rise"
echo "ileff: slew_fall = $&slew_fall"
echo "ileff: slew_rise = $&slew_rise"
.endc
.end
