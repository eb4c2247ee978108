* ileff {{title}}
* gate charge of an unloaded inverter and drain charge of an off NMOS and PMOS pair

{{models}}

.param scale={{scale}} ldev={{length}} ldiff={{diffusion}}
.param wn={scale*{{nmos_base}}} wp={scale*{{pmos_base}}}

* Inverter with the P/N ratio of the kit's inverter, output unloaded
Vdd vdd 0 {{vdd}}
Vin in 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{vdd}})
{{inverter}}

* Off devices with joined drains, the drain node ramped over the same swing
Vnode node 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{vdd}})
{{off_pair}}

.temp {{temperature}}

.control
set num_threads=1
set index = 0
foreach factor {{scales}}
  let next = $index + 1
  set index = "$&next"

  * Both widths follow the scale factor
  alterparam scale = $factor
  reset
  tran {{step}} {{stop}}

  * Charge that each source delivers over the swing
  meas tran gate_charge integ i(vin) from=0 to={{stop}}
  meas tran drain_charge integ i(vnode) from=0 to={{stop}}
  let charge = -gate_charge
  echo "ileff: qg_$index = $&charge"
  let charge = -drain_charge
  echo "ileff: qd_$index = $&charge"
end
.endc
.end
