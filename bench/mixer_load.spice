* Mixer gate load

* One passive-mixer switch gate, about 200 fF at 2.44 GHz with the gate at vdd
.subckt mixer_load gate vss
xswitch vss gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends mixer_load
