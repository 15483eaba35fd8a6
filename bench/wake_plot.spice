ANSLO wake-up waveforms

.include wake_circuit.spice

* Power-down request
* pd falls 1 ns after the rising clock edge at 500 ns, so the first flop's catch does not rest on edge rates.
vpd pd 0 pwl(0 {vdd} 501n {vdd} 501.1n 0)

.control
save vdd#branch vdd en clamp ready pd
tran 0.5n 3.501u
let supply = -i(vdd)

* Write the waveforms for doc/plot_datasheet.py
set wr_singlescale
set wr_vecnames
wrdata wake_plot.txt supply v(vdd) v(en) v(clamp) v(ready) v(pd)
echo "wake_plot: wrote wake_plot.txt"
.endc
.end
