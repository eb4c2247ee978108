* ileff stage trees: {{driver}} into RC trees, input {{input_edge}}
* ======================================================================
* stage_trees.sp  driver cell into full trees with both receiver loads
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
* Drivers and loads
* ----------------------------------------------------------------------
* Each case drives its tree twice. The first tree ends in the receiver's
* Liberty pin capacitor and gives the Ceff target, the second ends in the
* receiver's transistors and gives the stage delay.
{{instances}}

.control
set num_threads=1

* Transient, doubled until settled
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

* Initial levels and edges
{{measures}}
.endc
.end
