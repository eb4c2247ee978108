* ileff stage bisection: {{driver}} into lumped capacitors, input {{input_edge}}
* ======================================================================
* stage_lumped.sp  reference Ceff by bisection of a lumped load
* ======================================================================

* Models and cells
.include "{{header}}"
.include "{{cells}}"

* ----------------------------------------------------------------------
* Supply and input ramps
* ----------------------------------------------------------------------
Vsupply vdd 0 {{vdd}}
{{inputs}}

* ----------------------------------------------------------------------
* Drivers and lumped loads
* ----------------------------------------------------------------------
* Every capacitor starts at the top of its bracket, the slowest load it
* takes, so the settled stop time holds for every bisection step.
{{instances}}

.control
set num_threads=1

* Brackets and tree targets. They are set before the first transient so that
* they stay in the constant plot, which every later transient plot can read.
{{brackets}}

* Transient at the bracket tops, doubled until settled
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
{{starts}}

* Bisection on the driver-pin delay; the half that holds the target is kept
repeat {{bisections}}
{{alters}}
  tran {{step}} $&stop 0 {{step}}
{{halves}}
end

* Final brackets and the number of moves of each end
{{results}}
.endc
.end
