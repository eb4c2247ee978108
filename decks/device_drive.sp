* ileff {{title}}
* drive currents of one to four devices in series at the two bias points of I_EFF

{{models}}

.param wdev={{width}} ldev={{length}} ldiff={{diffusion}}

* Bias: x = 0 gives |VGS| = VDD/2 and |VDS| = VDD, x = VDD/2 gives |VGS| = VDD and |VDS| = VDD/2
Vx x 0 0
{{bias}}

* Stacks of one to four devices, each with its current meter at the rail-side source
{{stacks}}

.temp {{temperature}}

.control
set num_threads=1
set index = 0
foreach width {{widths}}
  let next = $index + 1
  set index = "$&next"

  * Width by parameter, so that the model bin is chosen again
  alterparam wdev = $width
  reset

  * Both bias points in one sweep
  dc vx 0 {{half}} {{half}}
  let width_read = @{{inner}}[w]
  echo "ileff: w_$index = $&width_read"
{{currents}}
end
.endc
.end
