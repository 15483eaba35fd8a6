* ANSLO input network

.subckt lna_input rf_inp rf_inn inp inn gtp gtn gtail gin gcas well_tap well vss

* Input coupling capacitors
* 5 pF is 13 ohm at 2.44 GHz against the 100 ohm match
* The top plate comes first, and the bottom plate faces the balun
xcinp inp rf_inp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcinn inn rf_inn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* Estimate the MIM bottom plates on the balun side
* The kit's MIM has no bottom-plate parasitic, so 0.05 fF/um2 of metal3 over substrate is added
cbotp rf_inp vss 125f
cbotn rf_inn vss 125f

* Cross-coupling capacitors
* Each tail gate follows the opposite input, with the bottom plate on the gate
xccp inn gtp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccn inp gtn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Estimate the cross-coupling bottom plates on the tail gates
cbotcp gtp vss 25f
cbotcn gtn vss 25f

* Tail gate feeds
* 30 kohm with 1 pF puts the Rb Cc corner near 5 MHz, far under the band
xrbp gtail gtp vss sky130_fd_pr__res_high_po w=0.35 l=30.2
xrbn gtail gtn vss sky130_fd_pr__res_high_po w=0.35 l=30.2

* Well filter
* The well string follows the bias replica, which overshoots by 0.2 V for about 40 ns while the
* servo settles. 20 kohm into the well's 4 pF bypass keeps the well under 0.45 V at code 15 when
* clamp releases it. The well draws only junction leakage, so the filter drops microvolts.
xrwell well_tap well vss sky130_fd_pr__res_high_po w=0.35 l=20.1

* Bias bypass capacitors
* Sized to the slew budget of the bias branches during wake
xcbgin gin vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcbgcas gcas vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xcbwell well vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

.ends lna_input
