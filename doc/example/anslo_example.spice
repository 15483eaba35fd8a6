ANSLO example

* Kit models at the typical corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Macro, mixer gate load and model cards
.include ../../spice/lna_core.spice
.include ../../spice/lna_input.spice
.include ../../spice/lna_load.spice
.include ../../spice/lna_bias.spice
.include ../../spice/lna_well.spice
.include ../../spice/anslo.spice
.include ../../bench/mixer_load.spice
.include ../../model/cards.spice

* Supplies, enable and well code 8
vdd vdd 0 1.8
vdd_model vdd_model 0 1.8
ven en 0 1.8
vclamp clamp 0 0
vb3 b3 0 1.8
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Balun as a 2 x 100 ohm source for each copy
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rf_inp 100
rsn sn rf_inn 100
rmodelp sp model_inp 100
rmodeln sn model_inn 100

* Transistor LNA and its mixer gates
xlna rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

* Model of the typical corner and its mixer gates
nlna model_inp model_inn model_outp model_outn en vdd_model 0 anslo_tt
xmodelp model_outp 0 mixer_load
xmodeln model_outn 0 mixer_load

.control
pre_osdi ../../build/model/anslo_lna.osdi

* Supply currents
op
let lna_ma = -i(vdd) * 1000
let model_ma = -i(vdd_model) * 1000
echo "lna_ma = $&lna_ma"
echo "model_ma = $&model_ma"

* Gain at band centre
ac lin 1 2.44e9 2.44e9
let lna_db = db(v(outp) - v(outn))
let model_db = db(v(model_outp) - v(model_outn))
echo "lna_db = $&lna_db"
echo "model_db = $&model_db"
.endc
.end
