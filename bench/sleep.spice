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
* Save only the supply current
save vdd#branch

* Average over the last 32 clock periods
* The average starts 1 us in, where the current of each clock period is within 0.2% of its value at 3 us.
* Keep the 0.5 ns step, because the current spikes at the clock edges and a longer step misweighs them.
tran 0.5n 2u
meas tran idd avg i(vdd) from=1u to=2u
let i_pd_ua = -idd * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
