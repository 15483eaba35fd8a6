* ANSLO LNA core

.subckt lna_core outp outn inp inn gtp gtn ginp ginn gcasp gcasn gin replica_drain replica well clamp vdd vss

* Input pair in the isolated p-well
* 80 um gives gm1 + gmb1 near 16.7 mS at 1.17 mA, so the input conductance is near 14 mS
* at typical and 10 mS at ss_cold, where the constant-gm bias runs 0.68 mA
* 20 fingers of 4 um carry two thirds of the gate poly resistance of 16 fingers of 5 um. Narrower
* fingers lengthen the row, whose longer input tracks and wiring take back most of the gain.
xm1 d1p ginp inp well sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=12.76 as=11.60 pd=94.38 ps=85.80
xm3 d1n ginn inn well sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=12.76 as=11.60 pd=94.38 ps=85.80

* Replica of M1 for the bias servo
* It sits in M1's well and carries the well on its body, so the servo tracks the input nodes at every code
* Four fingers of 3.3 um are a sixth of M1, like the bias block's tail copy against the tails
xmr replica_drain gin replica well sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 nf=4 ad=1.91 as=2.87 pd=14.4 ps=21.6

* Cross-coupled tails
* 12 um at minimum length gives gmf near 4.7 mS at 1.17 mA. Wider tails buy gain but add their
* noise, which leads at every corner, and lower the input conductance, which leaves S11 at -7.6 dB
* with fast transistors, high resistors and capacitors and -40 C for 16 um
* Six one-finger instances a side, as drawn and as the bias block's tail copy. At the process
* corners the kit's model gives one device of six fingers 3% more current than six single
* fingers at ss and 2.6% less at ff, which would break the copy's ratio.
xmf1a inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1b inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1c inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1d inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1e inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1f inp gtp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2a inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2b inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2c inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2d inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2e inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2f inn gtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascodes
* Low-threshold devices keep gcas under the bias mirror's headroom at 1.62 V
* 10 fingers of 4 um carry a third less gate poly resistance than 8 of 5 um, and still leave
* 0.74 um output tracks for a whole side's current
xm2 outp gcasp d1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19
xm4 outn gcasn d1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19

* Clamps to vss while clamp is high
* gin and gcas are left to the bias, which holds them at vss while en is low, so the replica has
* settled gin, gcas and gtail before clamp releases the tails. Each clamp holds a node with at most
* 4 pF, so 1 um devices discharge it within 100 ns.
xcgtp gtp clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgtn gtn clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcwell well clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_core
