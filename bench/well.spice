ANSLO well trim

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
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Balun as a 2 x 100 ohm source
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

* Select KLU, which takes a third of Sparse's time here
.options klu

.control
save xdut.well xdut.xwell.feed
let level = vector(4)
let volts = vector(16)
let track_err_mv = 0
let high = @vdd[dc]

* Settle each code in a transient
* The operating point is not used, because a failed one silently becomes a transient one.
* The transient only guards against such a point, so it takes ngspice's longest default step, a fiftieth of the run.
let code = 0
while code < 16
  let level[0] = floor(code / 8) % 2
  let level[1] = floor(code / 4) % 2
  let level[2] = floor(code / 2) % 2
  let level[3] = code % 2
  let bit3 = level[0] * high
  let bit2 = level[1] * high
  let bit1 = level[2] * high
  let bit0 = level[3] * high
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  tran 100n 3u

* Guard the measure, since a failed one keeps its old value
  let vwell = 1e3
  let vfeed = -1e3
  meas tran vwell avg v(xdut.well) from=2.8u to=3u
  meas tran vfeed avg v(xdut.xwell.feed) from=2.8u to=3u
  let volts[code] = vwell
  echo "code $&code well $&vwell V"

* Compare with the string's own division of its feed
  let error = abs(vwell - code / 15 * vfeed) * 1000
  if error > track_err_mv
    let track_err_mv = error
  end
  destroy all
  let code = code + 1
end

* Reduce to figures
let v0_v = volts[0]
let v8_v = volts[8]
let v15_v = volts[15]
let zero_err_mv = abs(volts[0]) * 1000
let step_min_mv = 1e9
let step_max_mv = -1e9
let k = 1
while k < 16
  let rise = (volts[k] - volts[k - 1]) * 1000
  if rise < step_min_mv
    let step_min_mv = rise
  end
  if rise > step_max_mv
    let step_max_mv = rise
  end
  let k = k + 1
end
echo "v0_v = $&v0_v"
echo "v8_v = $&v8_v"
echo "v15_v = $&v15_v"
echo "zero_err_mv = $&zero_err_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "track_err_mv = $&track_err_mv"
.endc
.end
