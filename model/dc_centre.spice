ANSLO model input bias at each code

.include $ROOT/model/sweep_circuit.spice

* Code, stepped by the sweep
vcode code 0 0

* No swing, tail gates at gtail
vswing emfp emfn 0
vgatep gtp gtail 0
vgaten gtn gtail 0

.control
set num_threads=1

* Clear the simulator's HSPICE compatibility before the sweep
* Under it every point of a DC sweep starts again from the junction guesses and falls back to
* gmin stepping. The kit's models have been read by now, and reading a script whose first line
* is *ng_script makes ngspice take up the cleared setting.
unset ngbehavior
echo "*ng_script" > compatibility.txt
source compatibility.txt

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
