* ileff {{title}}
* combinational arcs: delay, slew and input charge on the index grid

{{models}}
.include "{{netlist}}"

Vdd vdd 0 {{vdd}}
{{sources}}

{{dut}}
{{loads}}

.temp {{temperature}}
.options noinit

.control
set num_threads=1
{{sweep}}
.endc
.end
