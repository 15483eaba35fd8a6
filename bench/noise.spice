ANSLO noise figure

.include noise_circuit.spice

.control
op
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

noise v(outp,outn) vsource lin 1 2.44e9 2.44e9

* Write the input-referred density for measure/nf.py
setplot noise1
let density = inoise_spectrum^2
echo "frequency_hz = $&frequency" > noise.txt
echo "input_noise_v2_per_hz = $&density" >> noise.txt
echo "source_ohm = 200" >> noise.txt
.endc
.end
