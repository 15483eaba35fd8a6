ANSLO model DC sweep

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lna_bias.spice
.include $ROOT/spice/lna_well.spice

* Tolerances for a cubic term near 0.4% of the linear one at the sweep's ends
* The sweep stays on Sparse, since KLU at these tolerances had not finished one corner in 30 minutes.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

* Supply and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0
.csparam supply = {vdd}

* Well code, stepped by the control loop
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Bias, well string, core and coils
* The gate resistors and the wire loads of the top carry no DC current and are left out.
xbias gin gcas gtail replica replica_drain en vdd 0 lna_bias
xwell well replica b3 b2 b1 b0 en vdd 0 lna_well
xcore core_outp core_outn inp inn gtp gtn gin gin gcas gcas gin replica_drain replica well clamp vdd 0 lna_core
xload outp outn vdd 0 lna_load
vmeterp outp core_outp 0
vmetern outn core_outn 0

* Differential source EMF through 100 ohm a side
* The source floats, as the balun does behind its coupling capacitors at the tone spacing, so
* it carries differential current only and leaves the inputs' common mode free.
vswing emfp emfn 0
rsourcep emfp inp 100
rsourcen emfn inn 100

* Bias of each input, set before the sweep
vcentrep centrep 0 0
vcentren centren 0 0

* Tail gates follow the opposite input, as through their coupling capacitors
* The bench writes the share of the opposite input that reaches each tail gate at 2.44 GHz,
* which the coupling capacitor splits with the tail's gate and the bottom plate.
.include $SIGNOFF_DIR/follow.spice
egatep gtp gtail inn centren 1
egaten gtn gtail inp centrep 1

.control
set num_threads=1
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

  * Find the input bias with the tail gates at gtail
  alter egatep gain = 0
  alter egaten gain = 0
  op
  let centre_p = v(inp)
  let centre_n = v(inn)
  alter vcentrep dc = $&centre_p
  alter vcentren dc = $&centre_n
  alter egatep gain = $&tail_follow
  alter egaten gain = $&tail_follow
  echo "dc sweep: code $code, input bias $&centre_p V and $&centre_n V"

  * Sweep the differential EMF
  dc vswing -0.08 0.08 0.004
  let output_p = i(vmeterp)
  let output_n = i(vmetern)
  let node_p = v(inp)
  let node_n = v(inn)
  let well_v = v(well)
  let gate_p = v(gtp) - v(gtail)
  let code = 0 * output_p + $code
  set wr_singlescale
  set wr_vecnames
  set appendwrite
  option numdgt=12
  wrdata dc_sweep.txt code output_p output_n node_p node_n well_v gate_p
end
.endc
.end
