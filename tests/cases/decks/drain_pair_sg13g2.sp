* ileff drain charge of an off pair at the widths of sg13g2_inv_1, typical 25 C
* written apart from the device step, with the junctions that Magic extracted
* from inv_1 on one pair and those of W x the kit's diffusion length on the other
* each pair's joined drains are ramped from 0 to 1.2 V by their own source

{{models}}

.param wn={{nmos_w}} wp={{pmos_w}} ldiff={{diffusion}}

Vdd vdd 0 1.2
Vextracted drain_extracted 0 pwl(0 0 100p 0 1100p 1.2)
Vformula drain_formula 0 pwl(0 0 100p 0 1100p 1.2)

* Extracted junctions, output side on the drain
Xn_extracted drain_extracted 0 0 0 sg13_lv_nmos w={wn} l={{nmos_l}} ng=1
+ ad={{nmos_ad}} as={{nmos_as}} pd={{nmos_pd}} ps={{nmos_ps}}
Xp_extracted drain_extracted vdd vdd vdd sg13_lv_pmos w={wp} l={{pmos_l}} ng=1
+ ad={{pmos_ad}} as={{pmos_as}} pd={{pmos_pd}} ps={{pmos_ps}}

* Junctions from the diffusion length
Xn_formula drain_formula 0 0 0 sg13_lv_nmos w={wn} l={{nmos_l}} ng=1
+ ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}
Xp_formula drain_formula vdd vdd vdd sg13_lv_pmos w={wp} l={{pmos_l}} ng=1
+ ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}

.temp 25

.control
set num_threads=1
tran 1p 2.1n 0 1p

* Charge that each source delivers over the swing
meas tran q_extracted integ i(vextracted) from=0 to=2.1n
meas tran q_formula integ i(vformula) from=0 to=2.1n
let charge = -q_extracted
echo "ileff: charge_extracted = $&charge"
let charge = -q_formula
echo "ileff: charge_formula = $&charge"
.endc
.end
