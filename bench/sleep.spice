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

* Supply charge on 1 F, read as v(qdd) in coulombs
* Each clock edge moves about 4.5 fC through vdd, against 0.04 fC of leakage a period, so the
* current is integrated by the solver's own method. Averaging i(vdd) afterwards misweighs the
* first step after each edge and reads several times the leakage.
fdd qdd 0 vdd 1
cdd qdd 0 1
.ic v(qdd)=0

.control
* Save only the supply charge
save qdd

* Run 48 clock periods
* Keep the 1 ns step limit. At 2 ns the trapezoidal rule rings between edges and moves charge from
* one period to the next, and at 0.5 ns the edges of some periods take other steps and read 2.5% high.
tran 1n 1.51u

* Take the charge of the last 16 periods
* The charge of each period settles within 1% by 1 us, and periods 32 to 48 read within 0.8%
* of periods 48 to 64. Both window edges sit a quarter period after a rising clock edge, where
* the supply is quiet.
meas tran q_start find v(qdd) at=1.0078125u
meas tran q_end find v(qdd) at=1.5078125u
let i_pd_ua = (q_end - q_start) / 0.5u * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
