* ileff wire playback: {{driver}} into RC trees and pi models, input {{input_edge}}
* ======================================================================
* wire_playback.sp  driver cell into full trees and their pi models
* ======================================================================

* Models and driver cells
.include "{{header}}"
.include "{{cells}}"

* ----------------------------------------------------------------------
* Supply and input ramp
* ----------------------------------------------------------------------
Vsupply vdd 0 {{vdd}}
Vinput  in  0 PWL(0 {{input_start}} {{ramp_start}} {{input_start}} {{ramp_end}} {{input_end}})

* ----------------------------------------------------------------------
* Drivers and loads
* ----------------------------------------------------------------------
* Each wire is driven twice: into its tree, which ends in the receiver's
* Liberty pin capacitor, and into its pi, whose far capacitor holds it.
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

* Output edges from initial levels
{{measures}}
.endc
.end
