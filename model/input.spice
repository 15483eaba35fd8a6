ANSLO model input admittance and reference gain

.include $ROOT/model/lna.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu

* Balun as a 2 x 100 ohm source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rf_inp 100
rsn sn rf_inn 100

* Mixer gates
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
set num_threads=1
op
let idd = -i(vdd)
echo "input: supply current $&idd A"
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Admittance of one side and the swing that reaches the input pair, at band centre
ac lin 1 2.44e9 2.44e9
let pins = v(rf_inp) - v(rf_inn)
let side = 2 * (v(sp) - v(rf_inp)) / 100 / pins
let pair = (v(xdut.inp) - v(xdut.inn)) / pins
let conductance = real(side)
let susceptance = imag(side)
let ratio = mag(pair)
let follow = mag(v(xdut.gtp) / v(xdut.inn))
echo "frequency_hz = $&frequency" > input.txt
echo "conductance_s = $&conductance" >> input.txt
echo "susceptance_s = $&susceptance" >> input.txt
echo "node_gain = $&ratio" >> input.txt
echo "tail_follow = $&follow" >> input.txt
echo "input: wrote input.txt"

* Gain of the transistors at band centre, for the model to meet
let gain = db(v(outp) - v(outn))
echo "gain_db = $&gain" > reference.txt
echo "reference: wrote reference.txt"
.endc
.end
