* ileff wire playback: {{driver}} into RC trees and pi models, input {{input_edge}}
* ======================================================================
* wire_playback.sp  driver cell into full trees and their pi models
* ======================================================================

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

* Transient, run again twice as long until every output has passed its far
* slew threshold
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

* Output edge of every driver from its initial level
{{measures}}
.endc
.end
