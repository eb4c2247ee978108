* ileff second deck: sky130A small-signal input capacitance of an inverter of inv_1 widths, tt 25 C
* written apart from the device step; output unloaded, 100 MHz, input biases across the swing

{{models}}

Vdd vdd 0 1.8
Vin in 0 dc 0 ac 1
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17225 as=0.17225 pd=1.83 ps=1.83
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53

.temp 25

.control
set num_threads=1
set index = 0
foreach bias {{biases}}
  alter vin dc = $bias
  ac lin 1 100meg 100meg
  let capacitance = abs(imag(i(vin))) / (2 * pi * 100e6)
  echo "ileff: c$index = $&capacitance"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
