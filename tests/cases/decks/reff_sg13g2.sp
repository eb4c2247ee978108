* ileff second deck: ihp-sg13g2 drive currents of one 1 um NMOS and one 1 um PMOS, typical 25 C
* written apart from the device step; two operating points a device, set with alter
* NMOS: source and body at ground; PMOS: source and body at 1.2 V

{{models}}

Vng ng 0 0.6
Vnd nd 0 1.2
Vns ns 0 0
XMN nd ng ns 0 sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

Vpg pg 0 0.6
Vpd pd 0 0
Vps vdd ps 0
Vdd vdd 0 1.2
XMP pd pg ps vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

.temp 25

.control
set num_threads=1

* |VGS| = 0.6 V, |VDS| = 1.2 V
op
let current = i(vns)
echo "ileff: nmos_half_gate = $&current"
let current = i(vps)
echo "ileff: pmos_half_gate = $&current"

* |VGS| = 1.2 V, |VDS| = 0.6 V
alter vng dc = 1.2
alter vnd dc = 0.6
alter vpg dc = 0
alter vpd dc = 0.6
op
let current = i(vns)
echo "ileff: nmos_half_drain = $&current"
let current = i(vps)
echo "ileff: pmos_half_drain = $&current"
.endc
.end
