ANSLO gain and match

.include ac_circuit.spice

* Select KLU, and keep the operating point that ac solves
.options klu keepopinfo

.control
* Sweep the band in 5 MHz steps on its own operating point
* Gain and S11 are smooth across the band and least or most at its edges, so 17 points
* give the figures of a 1 MHz sweep. The step keeps 2.44 GHz on the grid.
ac lin 17 2.40e9 2.48e9
set band = $curplot

* Read the supply current from the operating point
setplot previous
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Print the well, so that the code is seen to move it
let well_v = v(xdut.well)
echo "well_v = $&well_v"

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end
let supply_ma = idd * 1000
echo "supply_ma = $&supply_ma"

* Measure gain and match over the band
setplot $band
let gain = db(v(outp) - v(outn))
let zin = (v(rf_inp) - v(rf_inn)) / ((v(sp) - v(rf_inp)) / 100)
let s11 = db((zin - 200) / (zin + 200))

meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_db find gain at=2.44e9
.endc
.end
