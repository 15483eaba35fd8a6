ANSLO swing at a strong input

.include ../spice/lna_core.spice
.include ../spice/lna_input.spice
.include ../spice/lna_load.spice
.include ../spice/lna_bias.spice
.include ../spice/lna_well.spice
.include ../spice/anslo.spice
.include mixer_load.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options reltol=1e-4 abstol=1e-12 vntol=1e-7 method=trap klu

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

* One tone at 2.44 GHz from the 200 ohm differential source
* The control loop sets its EMF, sqrt(8 * 200 ohm * P) peak, for each available power in turn.
.param f0 = 2.44e9
.csparam f0 = {f0}
vsp sp 0 sin(0 0 {f0})
vsn sn 0 sin(0 0 {f0})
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

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Record 50 periods after 100 ns, 20 samples a period
* The tail gates shift with a strong tone and settle through their 30 kohm feeds within 100 ns.
* With 20 samples a period the peaks read at most 1.3% of the swing low between samples. The loop's vectors go in the constant plot, which destroy leaves.
setplot const
echo "f0_hz = $&f0" > swing.txt
let tstep = 1 / (20 * f0)
let tfrom = 100e-9
let tstop = tfrom + 50 / f0 + 2 * tstep
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save outp outn xdut.inp xdut.inn xdut.gin xdut.gcas xdut.gtp xdut.gtn xdut.xcore.d1p xdut.xcore.d1n

* Step the available power, -30 dBm first as the small-signal reference
foreach pin_dbm -30 -20 -14 -11 -10 -8 -5
  let emf = sqrt(8 * 200 * 1e-3 * 10^($pin_dbm / 10))
  let half = emf / 2
  let minus = -half
  alter @vsp[sin] = [ 0 $&half $&f0 ]
  alter @vsn[sin] = [ 0 $&minus $&f0 ]
  tran $&tstep $&tstop $&tfrom $&tstep
  echo "swing: $pin_dbm dBm done"
  let pin = 0 * time + $pin_dbm
  wrdata swing.txt pin v(outp) v(outn) v(xdut.inp) v(xdut.inn) v(xdut.gin) v(xdut.gcas) v(xdut.gtp) v(xdut.gtn) v(xdut.xcore.d1p) v(xdut.xcore.d1n)
  destroy all
end
echo "swing: wrote swing.txt"
.endc
.end
