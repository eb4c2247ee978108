* ileff devices proof: drive and off state of single devices
* ======================================================================
* devices_proof.sp  drive and off-state fields at unfitted widths
* ======================================================================

.include "{{header}}"

.param wn={{nmos_start}}
.param wp={{pmos_start}}
.param ldev={{length}}
.param ldiff={{diffusion}}

* The source current of an off device is read at gmin 1e-15, because the
* default 1e-12 S across a sky130A drain junction draws more than the channel.
* Off currents reach 1e-15 A on sky130A, and at the default abstol of
* 1e-12 A an ihp-sg13g2 sweep point settled 4.3% away from the solution.
.options gmin=1e-15 abstol=1e-18

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* The helper vx steps from 0 to 1, so a sweep of two points holds both
* bias points: gate at vdd/2 and drain at vdd, then gate at vdd and
* drain at vdd/2 (magnitudes for the PMOS).
Vsupply  vdd      0  {vdd}
Vx       x        0  0

Vgn_base gn_base  0  {vdd/2}
Egn      gn       gn_base  x 0  {vdd/2}
Vdn_base dn_base  0  {vdd}
Edn      dn       dn_base  x 0  {-vdd/2}

Vgp_base gp_base  0  {vdd/2}
Egp      gp       gp_base  x 0  {-vdd/2}
Edp      dp       0        x 0  {vdd/2}

* ----------------------------------------------------------------------
* NMOS pull-down stacks
* ----------------------------------------------------------------------
Vn1  sn1  0  0
Xn1a dn   gn sn1 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}

Vn2  sn2  0  0
Xn2a dn   gn n2a 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn2b n2a  gn sn2 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}

Vn3  sn3  0  0
Xn3a dn   gn n3a 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn3b n3a  gn n3b 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn3c n3b  gn sn3 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}

Vn4  sn4  0  0
Xn4a dn   gn n4a 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn4b n4a  gn n4b 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn4c n4b  gn n4c 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xn4d n4c  gn sn4 0 {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}

* ----------------------------------------------------------------------
* PMOS pull-up stacks
* ----------------------------------------------------------------------
Vp1  vdd  sp1  0
Xp1a dp   gp sp1 vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}

Vp2  vdd  sp2  0
Xp2a p2a  gp sp2 vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp2b dp   gp p2a vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}

Vp3  vdd  sp3  0
Xp3a p3a  gp sp3 vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp3b p3b  gp p3a vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp3c dp   gp p3b vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}

Vp4  vdd  sp4  0
Xp4a p4a  gp sp4 vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp4b p4b  gp p4a vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp4c p4c  gp p4b vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xp4d dp   gp p4c vdd {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}

* ----------------------------------------------------------------------
* Off devices
* ----------------------------------------------------------------------
* The helper vsweep steps from 0 to 10, so |VGS| runs from 0 to vdd/10 in
* 11 points. Drain, gate, source and body each have their own source, so
* the source meter reads I_S alone. The PMOS gate is driven from a rail of
* its own and not from the source node, whose meter would then also carry the
* gate leakage (2% of I_OFF on ihp-sg13g2). Devices a sit at |VDS| = vdd
* and devices b at vdd/2.
Vsweep   sweep    0  0

Vdna     dna      0  {vdd}
Vdnb     dnb      0  {vdd/2}
Egn_off  gn_off   0  sweep 0  {vdd/100}
Vsna     sna      0  0
Vsnb     snb      0  0
Vbn      bn       0  0
Xna      dna  gn_off sna bn {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}
Xnb      dnb  gn_off snb bn {{nmos}} w={wn} l={ldev} ad={wn*ldiff} as={wn*ldiff} pd={2*(wn+ldiff)} ps={2*(wn+ldiff)}{{fingers}}

Vdpa     dpa      0  0
Vdpb     dpb      0  {vdd/2}
Vspa     spa      0  {vdd}
Vspb     spb      0  {vdd}
Vgp_off  gp_rail  0  {vdd}
Egp_off  gp_off   gp_rail  sweep 0  {-vdd/100}
Vbp      bp       0  {vdd}
Xpa      dpa  gp_off spa bp {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}
Xpb      dpb  gp_off spb bp {{pmos}} w={wp} l={ldev} ad={wp*ldiff} as={wp*ldiff} pd={2*(wp+ldiff)} ps={2*(wp+ldiff)}{{fingers}}

.control
set num_threads=1

* ----------------------------------------------------------------------
* NMOS points
* ----------------------------------------------------------------------
* The worst errors are kept in variables, because every dc run makes a
* new plot and a vector does not outlive its own plot.
set width_worst = 0
set stack_worst = 0
foreach width {{nmos_widths}}
  alterparam wn = $width
  reset
  option gmin = 1e-15
  dc vx 0 1 1

  meas dc n1_low  find i(vn1) at=0
  meas dc n1_high find i(vn1) at=1
  meas dc n2_low  find i(vn2) at=0
  meas dc n2_high find i(vn2) at=1
  meas dc n3_low  find i(vn3) at=0
  meas dc n3_high find i(vn3) at=1
  meas dc n4_low  find i(vn4) at=0
  meas dc n4_high find i(vn4) at=1

  * R_EFF of each stack
  let supply = v(vdd)[0]
  let r1 = supply / ((n1_low + n1_high) / 2) / (2 * ln(2))
  let r2 = supply / ((n2_low + n2_high) / 2) / (2 * ln(2))
  let r3 = supply / ((n3_low + n3_high) / 2) / (2 * ln(2))
  let r4 = supply / ((n4_low + n4_high) / 2) / (2 * ln(2))
  let metres = $width * {{geometry_unit}}
  echo "ileff: nmos point at $&metres m: r_eff $&r1 $&r2 $&r3 $&r4 ohm"

  * Width field
  if {{nmos_eff_res_width}} > 0
    let predicted = {{nmos_eff_res_width}} / metres
    let error = 100 * abs(predicted / r1 - 1)
    echo "ileff: nmos point at $&metres m: predicted $&predicted ohm, error $&error %"
    if error > $width_worst
      set width_worst = "$&error"
    end
  end

  * Stack ratio field
  if {{nmos_stack_ratio}} > 0
    let e2 = 100 * abs(r1 * (1 + 1 * {{nmos_stack_ratio}}) / r2 - 1)
    let e3 = 100 * abs(r1 * (1 + 2 * {{nmos_stack_ratio}}) / r3 - 1)
    let e4 = 100 * abs(r1 * (1 + 3 * {{nmos_stack_ratio}}) / r4 - 1)
    echo "ileff: nmos point at $&metres m: stack errors $&e2 $&e3 $&e4 %"
    let error = e2
    if e3 > error
      let error = e3
    end
    if e4 > error
      let error = e4
    end
    if error > $stack_worst
      set stack_worst = "$&error"
    end
  end
end

if {{nmos_eff_res_width}} > 0
  echo "ileff: nmos_eff_res_width_error_pct = $width_worst"
end
if {{nmos_stack_ratio}} > 0
  echo "ileff: nmos_stack_ratio_error_pct = $stack_worst"
end

* ----------------------------------------------------------------------
* PMOS points
* ----------------------------------------------------------------------
set width_worst = 0
set stack_worst = 0
foreach width {{pmos_widths}}
  alterparam wp = $width
  reset
  option gmin = 1e-15
  dc vx 0 1 1

  meas dc p1_low  find i(vp1) at=0
  meas dc p1_high find i(vp1) at=1
  meas dc p2_low  find i(vp2) at=0
  meas dc p2_high find i(vp2) at=1
  meas dc p3_low  find i(vp3) at=0
  meas dc p3_high find i(vp3) at=1
  meas dc p4_low  find i(vp4) at=0
  meas dc p4_high find i(vp4) at=1

  * R_EFF of each stack
  let supply = v(vdd)[0]
  let r1 = supply / ((p1_low + p1_high) / 2) / (2 * ln(2))
  let r2 = supply / ((p2_low + p2_high) / 2) / (2 * ln(2))
  let r3 = supply / ((p3_low + p3_high) / 2) / (2 * ln(2))
  let r4 = supply / ((p4_low + p4_high) / 2) / (2 * ln(2))
  let metres = $width * {{geometry_unit}}
  echo "ileff: pmos point at $&metres m: r_eff $&r1 $&r2 $&r3 $&r4 ohm"

  * Width field
  if {{pmos_eff_res_width}} > 0
    let predicted = {{pmos_eff_res_width}} / metres
    let error = 100 * abs(predicted / r1 - 1)
    echo "ileff: pmos point at $&metres m: predicted $&predicted ohm, error $&error %"
    if error > $width_worst
      set width_worst = "$&error"
    end
  end

  * Stack ratio field
  if {{pmos_stack_ratio}} > 0
    let e2 = 100 * abs(r1 * (1 + 1 * {{pmos_stack_ratio}}) / r2 - 1)
    let e3 = 100 * abs(r1 * (1 + 2 * {{pmos_stack_ratio}}) / r3 - 1)
    let e4 = 100 * abs(r1 * (1 + 3 * {{pmos_stack_ratio}}) / r4 - 1)
    echo "ileff: pmos point at $&metres m: stack errors $&e2 $&e3 $&e4 %"
    let error = e2
    if e3 > error
      let error = e3
    end
    if e4 > error
      let error = e4
    end
    if error > $stack_worst
      set stack_worst = "$&error"
    end
  end
end

if {{pmos_eff_res_width}} > 0
  echo "ileff: pmos_eff_res_width_error_pct = $width_worst"
end
if {{pmos_stack_ratio}} > 0
  echo "ileff: pmos_stack_ratio_error_pct = $stack_worst"
end

* ----------------------------------------------------------------------
* NMOS off-state points
* ----------------------------------------------------------------------
* Every op makes a new plot, so the off current is carried to the gmin and
* temperature runs in a variable, which holds six digits.
set off_worst = 0
set swing_worst = 0
set dibl_worst = 0
set temp_worst = 0
set gmin_worst = 0
foreach width {{nmos_widths}}
  alterparam wn = $width
  reset
  option gmin = 1e-15
  dc vsweep 0 10 1

  * Swing from the least-squares line of log10 I_S against |VGS|
  let vgs = v(gn_off)
  let decades = log10(abs(i(vsna)))
  let slope = mean((vgs - mean(vgs)) * (decades - mean(decades))) / mean((vgs - mean(vgs)) * (vgs - mean(vgs)))
  let swing = 1 / slope

  * DIBL between |VDS| = vdd and vdd/2 at VGS = 0
  let supply = v(vdd)[0]
  let full = abs(i(vsna)[0])
  let half = abs(i(vsnb)[0])
  let dibl = swing * log10(full / half) / (supply / 2)
  let metres = $width * {{geometry_unit}}
  echo "ileff: nmos off point at $&metres m: i_off $&full A, i_half $&half A, swing $&swing V/dec, dibl $&dibl"
  set off_full = "$&full"
  set off_metres = "$&metres"

  * Off current field with its minimum
  if {{nmos_off_current}} > 0
    let predicted = {{nmos_off_current}} * metres
    if predicted < {{nmos_min_off_current}}
      let predicted = {{nmos_min_off_current}}
    end
    let error = 100 * abs(predicted / full - 1)
    echo "ileff: nmos off point at $&metres m: predicted $&predicted A, error $&error %"
    if error > $off_worst
      set off_worst = "$&error"
    end
  end

  * Swing field
  if {{nmos_subthreshold_swing}} > 0
    let error = 100 * abs({{nmos_subthreshold_swing}} / swing - 1)
    echo "ileff: nmos off point at $&metres m: swing error $&error %"
    if error > $swing_worst
      set swing_worst = "$&error"
    end
  end

  * DIBL field
  if {{nmos_dibl}} > 0
    let error = 100 * abs({{nmos_dibl}} / dibl - 1)
    echo "ileff: nmos off point at $&metres m: dibl error $&error %"
    if error > $dibl_worst
      set dibl_worst = "$&error"
    end
  end

  * Tenfold lower gmin
  option gmin = 1e-16
  op
  let change = 100 * abs(abs(i(vsna)) / $off_full - 1)
  echo "ileff: nmos off point at $off_metres m: gmin change $&change %"
  if change > $gmin_worst
    set gmin_worst = "$&change"
  end
  option gmin = 1e-15

  * Temperature swing from T - step and T + step
  let cold = {{temperature}} - {{temperature_step}}
  option temp = $&cold
  op
  let cold_current = abs(i(vsna))
  set off_cold = "$&cold_current"
  let hot = {{temperature}} + {{temperature_step}}
  option temp = $&hot
  op
  let temp_swing = 2 * {{temperature_step}} / log10(abs(i(vsna)) / $off_cold)
  echo "ileff: nmos off point at $off_metres m: temp_swing $&temp_swing K/dec"

  * Temperature swing field
  if {{nmos_temp_swing}} > 0
    let error = 100 * abs({{nmos_temp_swing}} / temp_swing - 1)
    echo "ileff: nmos off point at $off_metres m: temp swing error $&error %"
    if error > $temp_worst
      set temp_worst = "$&error"
    end
  end
end

echo "ileff: nmos_gmin_change_pct = $gmin_worst"
if {{nmos_off_current}} > 0
  echo "ileff: nmos_off_current_error_pct = $off_worst"
end
if {{nmos_subthreshold_swing}} > 0
  echo "ileff: nmos_subthreshold_swing_error_pct = $swing_worst"
end
if {{nmos_dibl}} > 0
  echo "ileff: nmos_dibl_error_pct = $dibl_worst"
end
if {{nmos_temp_swing}} > 0
  echo "ileff: nmos_temp_swing_error_pct = $temp_worst"
end

* ----------------------------------------------------------------------
* PMOS off-state points
* ----------------------------------------------------------------------
set off_worst = 0
set swing_worst = 0
set dibl_worst = 0
set temp_worst = 0
set gmin_worst = 0
foreach width {{pmos_widths}}
  alterparam wp = $width
  reset
  option gmin = 1e-15
  dc vsweep 0 10 1

  * Swing from the least-squares line of log10 I_S against |VGS|
  let vgs = v(gp_rail) - v(gp_off)
  let decades = log10(abs(i(vspa)))
  let slope = mean((vgs - mean(vgs)) * (decades - mean(decades))) / mean((vgs - mean(vgs)) * (vgs - mean(vgs)))
  let swing = 1 / slope

  * DIBL between |VDS| = vdd and vdd/2 at VGS = 0
  let supply = v(vdd)[0]
  let full = abs(i(vspa)[0])
  let half = abs(i(vspb)[0])
  let dibl = swing * log10(full / half) / (supply / 2)
  let metres = $width * {{geometry_unit}}
  echo "ileff: pmos off point at $&metres m: i_off $&full A, i_half $&half A, swing $&swing V/dec, dibl $&dibl"
  set off_full = "$&full"
  set off_metres = "$&metres"

  * Off current field with its minimum
  if {{pmos_off_current}} > 0
    let predicted = {{pmos_off_current}} * metres
    if predicted < {{pmos_min_off_current}}
      let predicted = {{pmos_min_off_current}}
    end
    let error = 100 * abs(predicted / full - 1)
    echo "ileff: pmos off point at $&metres m: predicted $&predicted A, error $&error %"
    if error > $off_worst
      set off_worst = "$&error"
    end
  end

  * Swing field
  if {{pmos_subthreshold_swing}} > 0
    let error = 100 * abs({{pmos_subthreshold_swing}} / swing - 1)
    echo "ileff: pmos off point at $&metres m: swing error $&error %"
    if error > $swing_worst
      set swing_worst = "$&error"
    end
  end

  * DIBL field
  if {{pmos_dibl}} > 0
    let error = 100 * abs({{pmos_dibl}} / dibl - 1)
    echo "ileff: pmos off point at $&metres m: dibl error $&error %"
    if error > $dibl_worst
      set dibl_worst = "$&error"
    end
  end

  * Tenfold lower gmin
  option gmin = 1e-16
  op
  let change = 100 * abs(abs(i(vspa)) / $off_full - 1)
  echo "ileff: pmos off point at $off_metres m: gmin change $&change %"
  if change > $gmin_worst
    set gmin_worst = "$&change"
  end
  option gmin = 1e-15

  * Temperature swing from T - step and T + step
  let cold = {{temperature}} - {{temperature_step}}
  option temp = $&cold
  op
  let cold_current = abs(i(vspa))
  set off_cold = "$&cold_current"
  let hot = {{temperature}} + {{temperature_step}}
  option temp = $&hot
  op
  let temp_swing = 2 * {{temperature_step}} / log10(abs(i(vspa)) / $off_cold)
  echo "ileff: pmos off point at $off_metres m: temp_swing $&temp_swing K/dec"

  * Temperature swing field
  if {{pmos_temp_swing}} > 0
    let error = 100 * abs({{pmos_temp_swing}} / temp_swing - 1)
    echo "ileff: pmos off point at $off_metres m: temp swing error $&error %"
    if error > $temp_worst
      set temp_worst = "$&error"
    end
  end
end

echo "ileff: pmos_gmin_change_pct = $gmin_worst"
if {{pmos_off_current}} > 0
  echo "ileff: pmos_off_current_error_pct = $off_worst"
end
if {{pmos_subthreshold_swing}} > 0
  echo "ileff: pmos_subthreshold_swing_error_pct = $swing_worst"
end
if {{pmos_dibl}} > 0
  echo "ileff: pmos_dibl_error_pct = $dibl_worst"
end
if {{pmos_temp_swing}} > 0
  echo "ileff: pmos_temp_swing_error_pct = $temp_worst"
end
.endc
.end
