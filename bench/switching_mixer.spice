* Switching mixer load

* Four switches of 66 um at minimum length, two gates on each LNA output, about 200 fF a side
* The LO drives the drains and the sources feed the IF load, so the LNA sees the gates' channel
* charge change with the LO as a real passive mixer would show it.
.subckt switching_mixer gatep gaten lop lon ifp ifn vss
xswitch1 lop gatep ifp vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=69.48 ps=81.06
xswitch2 lon gaten ifp vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=69.48 ps=81.06
xswitch3 lon gatep ifn vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=69.48 ps=81.06
xswitch4 lop gaten ifn vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=69.48 ps=81.06
.ends switching_mixer
