ANSLO noise against frequency

.include noise_circuit.spice

.control
op
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip the curves when the bias is not running
if idd < 1e-3
  echo "no curve: supply current under 1 mA, the LNA is not biased"
  quit
end

noise v(outp,outn) vsource lin 101 2.2e9 2.7e9

* Write the input-referred density for doc/plot_datasheet.py
setplot noise1
let density = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata noise_plot.txt density
echo "source_ohm = 200" > noise_source.txt
echo "noise_plot: wrote noise_plot.txt"
.endc
.end
