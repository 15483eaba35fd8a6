ANSLO wake-up from power-down

.include wake_circuit.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu

* Power-down request
* pd falls 1 ns after the rising clock edge at 500 ns, so the first flop's catch does not rest on edge rates.
vpd pd 0 pwl(0 {vdd} 501n {vdd} 501.1n 0)

.control
* Save only what the figures read
save vdd vdd#branch clamp ready pd xdut.well

* Step at most 2 ns between clock edges
* The clock edges force fine steps whatever the limit, and a 5 ns limit ran slower.
* Stop 2 us after pd falls, since the supply current and the well then hold still to a few parts per million
* and measure/wake.py takes the final current from the last tenth of the run.
tran 2n 2.501u
let supply = -i(vdd)

* Peak of the well once clamp has released it
* Both measures stop the run when they fail, so no old value is printed.
meas tran clamp_fall_s when v(clamp)={vdd/2} fall=last
meas tran well_peak_v max v(xdut.well) from=clamp_fall_s to=2.501u

* Write the waveforms for measure/wake.py
set wr_singlescale
set wr_vecnames
wrdata wake.txt supply v(ready) v(pd)
echo "wake: wrote wake.txt"
.endc
.end
