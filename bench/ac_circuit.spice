* Gain and match test circuit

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
