* ileff {{title}}
* source current of one off device: gate sweep, half drain bias, lower gmin and temperatures

{{models}}

.param wdev={{width}} ldev={{length}} ldiff={{diffusion}}

* Every terminal has its own source, so the source meter reads I_S alone
Vdrain d 0 {{drain}}
Vgate g 0 {{rail}}
Vsource s 0 {{rail}}
Vbody b 0 {{rail}}
{{device}}

* Off currents reach 1e-15 A, and at the default abstol of 1e-12 A an
* ihp-sg13g2 sweep point settles 4% away from the solution
.temp {{temperature}}
.options gmin={{gmin}} abstol=1e-18

.control
set num_threads=1
set index = 0
foreach width {{widths}}
  let next = $index + 1
  set index = "$&next"

  * Width by parameter; reset also returns gmin and temperature to the deck's
  alterparam wdev = $width
  reset

  * |VGS| from 0 to VDD/10 at |VDS| = VDD
  dc vgate {{gate_start}} {{gate_stop}} {{gate_step}}
  let current = abs(i(vsource))
{{gate_currents}}

  * |VDS| = VDD/2 at VGS = 0
  alter vdrain dc = {{half_drain}}
  op
  let current = abs(i(vsource))
  echo "ileff: h_$index = $&current"
  alter vdrain dc = {{drain}}

  * Tenfold lower gmin
  option gmin = {{gmin_low}}
  op
  let current = abs(i(vsource))
  echo "ileff: g_$index = $&current"
  option gmin = {{gmin}}

  * Temperatures around the corner
{{temperatures}}
end
.endc
.end
