* ileff second deck: sky130A drive currents of one 1 um NMOS and one 1 um PMOS, tt 25 C
* written apart from the device step; two operating points a device, set with alter
* NMOS: source and body at ground; PMOS: source and body at 1.8 V

{{models}}

Vng ng 0 0.9
Vnd nd 0 1.8
Vns ns 0 0
XMN nd ng ns 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53

Vpg pg 0 0.9
Vpd pd 0 0
Vps vdd ps 0
Vdd vdd 0 1.8
XMP pd pg ps vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53

.temp 25

.control
set num_threads=1

* |VGS| = 0.9 V, |VDS| = 1.8 V
op
let current = i(vns)
echo "ileff: nmos_half_gate = $&current"
let current = i(vps)
echo "ileff: pmos_half_gate = $&current"

* |VGS| = 1.8 V, |VDS| = 0.9 V
alter vng dc = 1.8
alter vnd dc = 0.9
alter vpg dc = 0
alter vpd dc = 0.9
op
let current = i(vns)
echo "ileff: nmos_half_drain = $&current"
let current = i(vps)
echo "ileff: pmos_half_drain = $&current"
.endc
.end
