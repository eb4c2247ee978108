* ileff devices proof: drive of single devices and series stacks
* ======================================================================
* devices_proof.sp  effective resistance against the technology file
* ======================================================================

.include "{{header}}"

.param wn={{nmos_start}}
.param wp={{pmos_start}}
.param ldev={{length}}
.param ldiff={{diffusion}}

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
.endc
.end
