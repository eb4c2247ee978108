* ileff second deck: sky130_fd_sc_hd__inv_1 pin charge, leakage, delay and slew, tt 25 C
* written apart from the characteriser; two copies of the cell, each with its own supply
* input ramps of 0.1 ns full swing (0.06 ns from 20% to 80%), output load 2 fF
* Xrise sees A rise from 0 V and Xfall sees A fall from 1.8 V, each from its operating point

{{models}}
.include "{{netlist}}"

Vddrise vddrise 0 1.8
Vddfall vddfall 0 1.8
Varise arise 0 pwl(0 0 10e-12 0 110e-12 1.8)
Vafall afall 0 pwl(0 1.8 10e-12 1.8 110e-12 0)

* ports: A VGND VNB VPB VPWR Y
Xrise arise 0 0 vddrise vddrise yrise sky130_fd_sc_hd__inv_1
Xfall afall 0 0 vddfall vddfall yfall sky130_fd_sc_hd__inv_1
Crise yrise 0 2e-15
Cfall yfall 0 2e-15

.temp 25
.options noinit

.control
set num_threads=1

* leakage at gmin 1e-16: Xrise holds A=0, Xfall holds A=1
option gmin=1e-16
op
let leak_low = 1.8 * -vddrise#branch
let leak_high = 1.8 * -vddfall#branch + 1.8 * -vafall#branch
echo "ileff: leak_low = $&leak_low"
echo "ileff: leak_high = $&leak_high"
destroy all

* input charge over the swing, to 3 ns
option gmin=1e-12
tran 1e-12 3e-9 0 1e-12
meas tran qrise integ i(varise) from=0 to=3e-9
meas tran qfall integ i(vafall) from=0 to=3e-9
let cap_rise = -qrise / 1.8
let cap_fall = qfall / 1.8
echo "ileff: cap_rise = $&cap_rise"
echo "ileff: cap_fall = $&cap_fall"

* delay at 50% and output slew from 20% to 80%, seconds
meas tran delay_fall trig v(arise) val=0.9 rise=1 targ v(yrise) val=0.9 fall=1
meas tran delay_rise trig v(afall) val=0.9 fall=1 targ v(yfall) val=0.9 rise=1
meas tran slew_fall trig v(yrise) val=1.44 fall=1 targ v(yrise) val=0.36 fall=1
meas tran slew_rise trig v(yfall) val=0.36 rise=1 targ v(yfall) val=1.44 rise=1
echo "ileff: delay_fall = $&delay_fall"
echo "ileff: delay_rise = $&delay_rise"
echo "ileff: slew_fall = $&slew_fall"
echo "ileff: slew_rise = $&slew_rise"
.endc
.end
