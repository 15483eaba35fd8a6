ANSLO model bias at each code

.include $ROOT/model/lna.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu
.csparam supply = {vdd}

* Balun at rest, 2 x 100 ohm
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* Mixer gates
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
set num_threads=1
set numdgt=12
echo "* Bias of each code, written by model/bias.spice" > bias.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * Set the code
  let bit3 = supply * floor($code / 8)
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = supply * ($code - 2 * floor($code / 2))
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0

  * Record the bias and the well
  op
  let code = $code
  let gin = v(xdut.gin)
  let gcas = v(xdut.gcas)
  let gtail = v(xdut.gtail)
  let replica = v(xdut.replica)
  let replica_drain = v(xdut.replica_drain)
  let well = v(xdut.well)
  print code gin gcas gtail replica replica_drain well >> bias.txt
  echo "bias: code $code, gin $&gin V, well $&well V"
end
.endc
.end
