ANSLO model DC sweep

.include $ROOT/model/sweep_circuit.spice

* Position along the sweep
* The one sweep runs through every code, 41 swings a code, so that each point starts from the one
* before it. The swing rises through even codes and falls through odd ones, so that each step
* moves either the swing or the code.
.param swing_points = 41
.param swing_step = 0.004
vposition position 0 0
bcode code 0 v = floor((v(position) + 0.5) / {swing_points})
bstep step 0 v = floor(v(position) + 0.5) - {swing_points} * v(code)
bodd odd 0 v = v(code) - 2 * floor((v(code) + 0.5) / 2)
bswing emfp emfn v = {swing_step} * (v(step) + v(odd) * ({swing_points} - 1 - 2 * v(step)) - ({swing_points} - 1) / 2)

* Tail gates follow the opposite input about its bias, as through their coupling capacitors
* The bench writes each code's input bias from dc_centre.spice, and the share of the opposite
* input that reaches each tail gate at 2.44 GHz, which the coupling capacitor splits with the
* tail's gate and the bottom plate.
.include $SIGNOFF_DIR/centres.spice
.include $SIGNOFF_DIR/follow.spice
egatep gtp gtail inn centren {tail_follow}
egaten gtn gtail inp centrep {tail_follow}

.control

* Sweep 16 codes of 41 swings
dc vposition 0 655 1
let emf = v(emfp) - v(emfn)
let code = v(code)
let output_p = i(vmeterp)
let output_n = i(vmetern)
let node_p = v(inp)
let node_n = v(inn)
let well_v = v(well)
let gate_p = v(gtp) - v(gtail)
setscale emf
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dc_sweep.txt code output_p output_n node_p node_n well_v gate_p
echo "dc sweep: wrote dc_sweep.txt"
.endc
.end
