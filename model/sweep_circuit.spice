* ANSLO model DC sweep circuit

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Tolerances for a cubic term near 0.4% of the linear one at the sweep's ends
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

* Supply and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0

* Core and coils
* The gate resistors and the wire loads of the top carry no DC current and are left out.
xcore core_outp core_outn inp inn gtp gtn gin gin gcas gcas gin replica_drain replica well clamp vdd 0 lna_core
xload outp outn vdd 0 lna_load
vmeterp outp core_outp 0
vmetern outn core_outn 0

* Differential source EMF through 100 ohm a side
* The source floats, as the balun does behind its coupling capacitors at the tone spacing, so
* it carries differential current only and leaves the inputs' common mode free.
rsourcep emfp inp 100
rsourcen emfn inn 100

* Bias and well held at each code's voltages
* The bench writes the voltages that bias.spice found in the whole LNA, on node code. No DC
* current flows between the bias block or the well string and the core's signal path, so holding
* them leaves the core's transfer as it was, and the sweeps solve the core alone.
.include $SIGNOFF_DIR/held.spice

* Clear the simulator's HSPICE compatibility before the deck's sweep
* Under it every point of a DC sweep starts again from the junction guesses and falls back to
* gmin stepping. The kit's models have been read by now, and reading a script whose first line
* is *ng_script makes ngspice take up the cleared setting. This control block runs before the
* deck's own.
.control
set num_threads=1
unset ngbehavior
echo "*ng_script" > compatibility.txt
source compatibility.txt
.endc
