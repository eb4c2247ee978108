* ileff {{title}}
* leakage in every input state, and output settling for the arc windows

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
