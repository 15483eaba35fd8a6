ANSLO bias start-up on a supply ramp

.include ../spice/anslo.spice
.include mixer_load.spice

* Supply ramp with en tied to vdd
vdd vdd 0 pwl(0 0 10u {vdd} 12u {vdd})
vclamp clamp 0 0
vb3 b3 0 pwl(0 0 10u {vdd} 12u {vdd})
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Balun as a 2 x 100 ohm source
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* LNA and mixer gates
xdut rf_inp rf_inn outp outn vdd clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
save xdut.gtail xdut.gin xdut.gcas vdd#branch @m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id]
tran 20n 12u

* Guard the measures, since a failed one keeps its old value
let gtail_v = -1
let gin_v = -1
let gcas_v = -1
let branch = 1
let idd_ma = -1
meas tran gtail_v avg v(xdut.gtail) from=11.8u to=12u
meas tran gin_v avg v(xdut.gin) from=11.8u to=12u
meas tran gcas_v avg v(xdut.gcas) from=11.8u to=12u
meas tran branch avg @m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id] from=11.8u to=12u
meas tran supply avg i(vdd) from=11.8u to=12u
let idd_ma = -supply * 1000

* Report the start-up state
let branch_ua = abs(branch) * 1e6
echo "gtail_v = $&gtail_v"
echo "gin_v = $&gin_v"
echo "gcas_v = $&gcas_v"
echo "branch_ua = $&branch_ua"
echo "idd_ma = $&idd_ma"
.endc
.end
