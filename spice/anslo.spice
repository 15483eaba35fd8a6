* ANSLO top

.subckt anslo rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd vss

* Blocks
xinput rf_inp rf_inn inp inn gtp gtn gtail gin gcas well vss lna_input
xcore outp outn inp inn gtp gtn gin gcas well clamp vdd vss lna_core
xload outp outn vdd vss lna_load
xbias gin gcas gtail replica en vdd vss lna_bias
xwell well replica b3 b2 b1 b0 en vdd vss lna_well

* Wire loads, estimates
cwinp inp vss 20f
cwinn inn vss 20f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwgtp gtp vss 5f
cwgtn gtn vss 5f
cwgin gin vss 10f
cwgcas gcas vss 10f
cwwell well vss 10f

.ends anslo
