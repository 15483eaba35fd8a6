ANSLO power-down current

.include ../spice/anslo.spice
.include mixer_load.spice
.include ../build/flow/anslo_seq_extracted.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu

* Supply and static controls
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vpd pd 0 {vdd}

* Well code, default 8
.param code = 8
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Clock at 32 MHz with 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)

* Balun as a 2 x 100 ohm source
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* Sequencer, LNA and mixer gates
xseq clk rst_n pd en clamp ready vdd 0 anslo_seq
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
* Average over the last 32 clock periods
* The average starts 2 us in to leave out what the operating point left unsettled.
tran 0.5n 3u
meas tran idd avg i(vdd) from=2u to=3u
let i_pd_ua = -idd * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
