ANSLO gain and match

* Every block is included, so that a configuration which lists only some of them
* still simulates the others as transistors
.include ../spice/lna_core.spice
.include ../spice/lna_input.spice
.include ../spice/lna_load.spice
.include ../spice/lna_bias.spice
.include ../spice/lna_well.spice
.include ../spice/anslo.spice
.include mixer_load.spice

* Supply and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0

* Well code, default 8
.param code = 8
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Balun as a 2 x 100 ohm source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rf_inp 100
rsn sn rf_inn 100

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
op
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

ac lin 81 2.40e9 2.48e9
let gain = db(v(outp) - v(outn))
let zin = (v(rf_inp) - v(rf_inn)) / ((v(sp) - v(rf_inp)) / 100)
let s11 = db((zin - 200) / (zin + 200))

meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_db find gain at=2.44e9
.endc
.end
