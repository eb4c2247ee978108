* ileff devices proof: gate and drain charge of inverter-sized devices
* ======================================================================
* devices_proof_cap.sp  capacitance fields at unfitted scale factors
* ======================================================================

.include "{{header}}"

.param ldev={{length}}
.param ldiff={{diffusion}}
.param scale={{scale_start}}
.param wn_inv={scale*{{inverter_nmos}}}
.param wp_inv={scale*{{inverter_pmos}}}

Vsupply  vdd      0  {vdd}

* ----------------------------------------------------------------------
* Charge of the gate and of the drains
* ----------------------------------------------------------------------
* Inverter with the P/N ratio of the kit's inv_1, output unloaded
Vin      in       0  pwl(0 0 100p 0 1100p {vdd})
Xgn      out in 0   0   {{nmos}} w={wn_inv} l={ldev} ad={wn_inv*ldiff} as={wn_inv*ldiff} pd={2*(wn_inv+ldiff)} ps={2*(wn_inv+ldiff)}{{fingers}}
Xgp      out in vdd vdd {{pmos}} w={wp_inv} l={ldev} ad={wp_inv*ldiff} as={wp_inv*ldiff} pd={2*(wp_inv+ldiff)} ps={2*(wp_inv+ldiff)}{{fingers}}

* Off NMOS and off PMOS with joined drains, ramped over the same swing
Vnode    node     0  pwl(0 0 100p 0 1100p {vdd})
Xdn      node 0   0   0   {{nmos}} w={wn_inv} l={ldev} ad={wn_inv*ldiff} as={wn_inv*ldiff} pd={2*(wn_inv+ldiff)} ps={2*(wn_inv+ldiff)}{{fingers}}
Xdp      node vdd vdd vdd {{pmos}} w={wp_inv} l={ldev} ad={wp_inv*ldiff} as={wp_inv*ldiff} pd={2*(wp_inv+ldiff)} ps={2*(wp_inv+ldiff)}{{fingers}}

.control
set num_threads=1

* ----------------------------------------------------------------------
* Capacitance points
* ----------------------------------------------------------------------
set gate_worst = 0
set drain_worst = 0
foreach factor {{scales}}
  alterparam scale = $factor
  reset
  tran 1p 2.1n

  * Charge that each source delivers over the swing
  meas tran gate_flow  integ i(vin)   from=0 to=2.1n
  meas tran drain_flow integ i(vnode) from=0 to=2.1n
  let qg = -gate_flow
  let qd = -drain_flow
  let supply = v(vdd)[0]
  let metres = $factor * ({{inverter_nmos}} + {{inverter_pmos}}) * {{geometry_unit}}
  let cg = qg / (supply * metres)
  let cd = qd / (supply * metres)
  echo "ileff: cap point at scale $factor: qg $&qg C, qd $&qd C, Wn + Wp $&metres m, gate $&cg F/m, drain $&cd F/m"

  * Gate field
  if {{gate_cap_per_width}} > 0
    let error = 100 * abs({{gate_cap_per_width}} / cg - 1)
    echo "ileff: cap point at scale $factor: gate error $&error %"
    if error > $gate_worst
      set gate_worst = "$&error"
    end
  end

  * Drain field
  if {{drain_cap_per_width}} > 0
    let error = 100 * abs({{drain_cap_per_width}} / cd - 1)
    echo "ileff: cap point at scale $factor: drain error $&error %"
    if error > $drain_worst
      set drain_worst = "$&error"
    end
  end
end

if {{gate_cap_per_width}} > 0
  echo "ileff: gate_cap_per_width_error_pct = $gate_worst"
end
if {{drain_cap_per_width}} > 0
  echo "ileff: drain_cap_per_width_error_pct = $drain_worst"
end
.endc
.end
