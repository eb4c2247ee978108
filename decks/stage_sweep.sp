* ileff stage sweep: {{driver}} into a lumped capacitor, input {{input_edge}}
* ======================================================================
* stage_sweep.sp  driver-pin delay over a lumped load in fixed steps
* ======================================================================

* Models and cells
.include "{{header}}"
.include "{{cells}}"

* ----------------------------------------------------------------------
* Supply and input ramp
* ----------------------------------------------------------------------
Vsupply vdd 0 {{vdd}}
{{inputs}}

* ----------------------------------------------------------------------
* Driver and load
* ----------------------------------------------------------------------
* The capacitor starts at the largest load of the sweep.
{{instances}}

.control
set num_threads=1

* Loads of the sweep, in the constant plot
let load = {{first}}

* Transient at the largest load, doubled until settled
let stop = {{stop}}
let ran = 0
repeat {{passes}}
  tran {{step}} $&stop 0 {{step}}
  let ran = stop
  let late = 0
{{settle}}
  if late eq 0
    break
  end
  let stop = 2 * stop
end
echo "ileff: settle $&late $&ran"

* Sweep from the smallest load
repeat {{points}}
  alter Clump0 = $&load
  tran {{step}} $&stop 0 {{step}}
{{measure}}
  echo "ileff: sweep $&load $&delay0"
  let load = load + {{spacing}}
end
.endc
.end
