* ileff second deck: sky130A off-state currents of one 1 um NMOS, tt 25 C
* written apart from the device step; operating points set with alter
* every terminal has its own source, so the source and drain currents are read apart

{{models}}

Vd d 0 1.8
Vg g 0 0
Vs s 0 0
Vb b 0 0
XMN d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53

.temp 25

.control
set num_threads=1

* default gmin: source and drain current at VGS = 0 and VGS = VDD/10
op
let current = i(vs)
echo "ileff: source_low = $&current"
let current = -i(vd)
echo "ileff: drain_low = $&current"
alter vg dc = 0.18
op
let current = i(vs)
echo "ileff: source_high = $&current"
let current = -i(vd)
echo "ileff: drain_high = $&current"

* off current at gmin 1e-15
alter vg dc = 0
option gmin = 1e-15
op
let current = i(vs)
echo "ileff: off = $&current"
.endc
.end
