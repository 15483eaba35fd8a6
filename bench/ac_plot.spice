ANSLO gain and match against frequency

.include ac_circuit.spice

.control
op
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip the curves when the bias is not running
if idd < 1e-3
  echo "no curve: supply current under 1 mA, the LNA is not biased"
  quit
end

ac lin 251 2.2e9 2.7e9
let gain = db(v(outp) - v(outn))
let zin = (v(rf_inp) - v(rf_inn)) / ((v(sp) - v(rf_inp)) / 100)
let s11 = db((zin - 200) / (zin + 200))

* Write the curves for doc/plot_datasheet.py
set wr_singlescale
set wr_vecnames
wrdata ac_plot.txt gain s11
echo "ac_plot: wrote ac_plot.txt"
.endc
.end
