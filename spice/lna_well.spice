* ANSLO well bias

.subckt lna_well well replica b3 b2 b1 b0 en vdd vss

* Code inverters
xb0p b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0n b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2n b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3p b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3n b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* String feed
* The bias holds replica where the core's input nodes sit, and feeds the string's own current
* into it, so the string needs no follower and moves with the input nodes over the corners
* 20 um drops under 2 mV at the string's current
xfeed feed en replica vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* String of 15 equal segments
* 15 x 0.89 kohm draws 30 uA from a 0.4 V feed, and its middle tap shows 3.4 kohm
xr15 feed tap14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr14 tap14 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr13 tap13 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr12 tap12 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xr1 tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7

* Dummy segments at the ends of the row, every terminal on vss
xdummy_left vss vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xdummy_right vss vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7

* Tap tree, first level on b0
* NMOS switches alone are enough, because every tap is under 0.45 V
* Each 2 um switch is near 0.5 kohm, so five in series keep the tap under 14 kohm
xs0a pair0 b0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0b pair0 b0 tap1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1a pair1 b0_n tap2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b pair1 b0 tap3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2a pair2 b0_n tap4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b pair2 b0 tap5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3a pair3 b0_n tap6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b pair3 b0 tap7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4a pair4 b0_n tap8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4b pair4 b0 tap9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5a pair5 b0_n tap10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5b pair5 b0 tap11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6a pair6 b0_n tap12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6b pair6 b0 tap13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7a pair7 b0_n tap14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7b pair7 b0 feed vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second level on b1
xq0a quad0 b1_n pair0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0b quad0 b1 pair1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1a quad1 b1_n pair2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1b quad1 b1 pair3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2a quad2 b1_n pair4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2b quad2 b1 pair5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3a quad3 b1_n pair6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3b quad3 b1 pair7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Third level on b2
xh0a half0 b2_n quad0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh0b half0 b2 quad1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1a half1 b2_n quad2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1b half1 b2 quad3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Last level on b3
xt0 select b3_n half0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 select b3 half1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Release the well in sleep
xrelease well en select vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_well
