* Noise figure test circuit

.include ../spice/anslo.spice
.include mixer_load.spice

* Select the Sparse solver
* ngspice 45 refuses .noise under KLU, so the circuit turns it off
.options klu=0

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
* One source drives both sides in antiphase. The source resistors are noiseless,
* so the input-referred density holds only what the LNA adds.
vsource source 0 dc 0 ac 1
esp sp 0 source 0 0.5
esn sn 0 source 0 -0.5
rsp sp rf_inp 100 noisy=0
rsn sn rf_inn 100 noisy=0

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load
