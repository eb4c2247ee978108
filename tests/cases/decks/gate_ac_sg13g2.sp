* ileff second deck: ihp-sg13g2 small-signal input capacitance of an inverter of inv_1 widths, typical 25 C
* written apart from the device step; output unloaded, 100 MHz, input biases across the swing

{{models}}

Vdd vdd 0 1.2
Vin in 0 dc 0 ac 1
XMN out in 0 0 sg13_lv_nmos w=0.74e-6 l=0.13e-6 ng=1 ad=0.2516e-12 as=0.2516e-12 pd=2.16e-6 ps=2.16e-6
XMP out in vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 ng=1 ad=0.3808e-12 as=0.3808e-12 pd=2.92e-6 ps=2.92e-6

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
