ANSLO wake-up from power-down

.include wake_circuit.spice

* Power-down request
* pd falls 1 ns after the rising clock edge at 500 ns, so the first flop's catch does not rest on edge rates.
vpd pd 0 pwl(0 {vdd} 501n {vdd} 501.1n 0)

.control
tran 0.5n 3.501u
let supply = -i(vdd)

* Write the waveforms for measure/wake.py
set wr_singlescale
set wr_vecnames
wrdata wake.txt supply v(ready) v(pd)
echo "wake: wrote wake.txt"
.endc
.end
