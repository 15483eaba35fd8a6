* ANSLO top

.subckt anslo rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd vss

* Blocks
* The core's gate ports join their feeds directly, because its extraction with resistance carries
* the poly of every finger. The schematic alone has no gate resistance, since the kit's models have none.
xinput rf_inp rf_inn inp inn gtp gtn gtail gin gcas well_tap well vss lna_input
xcore outp outn inp inn gtp gtn gin gin gcas gcas gin replica_drain replica well clamp vdd vss lna_core
xload outp outn vdd vss lna_load
xbias gin gcas gtail replica replica_drain en vdd vss lna_bias
xwell well_tap replica b3 b2 b1 b0 en vdd vss lna_well

* Isolated p-well to deep n-well junction
* Magic extracts no device for this junction, so it stands here with the drawn isolated p-well's
* area and perimeter, which build/layout prints.
* It takes the kit's pw2dn parameters without the series resistance. The kit's own model gives
* 1e-12 ohm at this area, whose conductance cancels in the solve and leaves microamps of false
* current on the well in the operating point and in transient.
dwell well vdd well_junction area=380.72 pj=97.90
.model well_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30

* Routes between blocks, estimates
* A drawn cell's extraction carries its own wiring, so only the routes between blocks stand here,
* each as 1 um of met3 at 0.09 fF/um over its length.

* Inputs, 60 um from Cin and Cc to the core
cwinp inp vss 5.4f
cwinn inn vss 5.4f

* Outputs, 80 um from the core past the tank capacitor to the coil and mixer pins
cwoutp outp vss 7.2f
cwoutn outn vss 7.2f

* Tail gates, 30 um from Cc and Rb to the core
cwgtp gtp vss 2.7f
cwgtn gtn vss 2.7f

* Bias and well, 100 um from their blocks past the bypass capacitors to the core
cwgin gin vss 9f
cwgcas gcas vss 9f
cwwell well vss 9f

.ends anslo
