* ileff {{title}}
* one device at full gate and drain bias: echoes the width its model received

{{models}}

Xdev drain gate 0 0 {{device}} w={{width}} l={{length}}
Vdrain drain 0 {{vdd}}
Vgate gate 0 {{vdd}}

.temp {{temperature}}

.control
set num_threads=1
op
let width = @{{inner}}[w]
echo "ileff: width = $&width"
let current = -vdrain#branch
echo "ileff: current = $&current"
.endc
.end
