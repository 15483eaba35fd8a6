ANSLO model noise

.include $ROOT/model/lna.spice

* Select the Sparse solver
* ngspice 45 refuses .noise under KLU
.options klu=0

* Balun as a 2 x 100 ohm source with noiseless resistors
vsource source 0 dc 0 ac 1
esp sp 0 source 0 0.5
esn sn 0 source 0 -0.5
rsp sp rf_inp 100 noisy=0
rsn sn rf_inn 100 noisy=0

* Mixer gates
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
set num_threads=1
op
let idd = -i(vdd)
echo "noise: supply current $&idd A"
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Input-referred density at band centre
noise v(outp,outn) vsource lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum^2
echo "frequency_hz = $&frequency" > noise.txt
echo "input_noise_v2_per_hz = $&density" >> noise.txt
echo "source_ohm = 200" >> noise.txt
echo "noise: wrote noise.txt"
.endc
.end
