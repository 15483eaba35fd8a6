ANSLO model input bias at each code

.include $ROOT/model/sweep_circuit.spice

* Code, stepped by the sweep
vcode code 0 0

* No swing, tail gates at gtail
vswing emfp emfn 0
vgatep gtp gtail 0
vgaten gtn gtail 0

.control

* Step through the codes
dc vcode 0 15 1
let centrep = v(inp)
let centren = v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dc_centre.txt centrep centren
echo "dc sweep: wrote dc_centre.txt"
.endc
.end
