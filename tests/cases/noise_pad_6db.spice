Balanced 6 dB pad for the noise figure script

.temp 16.85
.options klu=0

* Source as in bench/noise.spice
vsource source 0 dc 0 ac 1
esp sp 0 source 0 0.5
esn sn 0 source 0 -0.5
rsp sp rf_inp 100 noisy=0
rsn sn rf_inn 100 noisy=0

* Balanced T pad, 6 dB, 200 ohm differential
* Each series arm of 66.456 ohm is split between the two lines
r1p rf_inp middlep 33.228
r1n rf_inn middlen 33.228
rshunt middlep middlen 267.72
r2p middlep outp 33.228
r2n middlen outn 33.228

* Load the pad with a noiseless 200 ohm
rload outp outn 200 noisy=0

.control
noise v(outp,outn) vsource lin 1 2.44e9 2.44e9

* Write the input-referred density as bench/noise.spice does
setplot noise1
let density = inoise_spectrum^2
echo "frequency_hz = $&frequency" > noise.txt
echo "input_noise_v2_per_hz = $&density" >> noise.txt
echo "source_ohm = 200" >> noise.txt
.endc
.end
