* ANSLO bias

.subckt lna_bias gin gcas gtail replica en vdd vss

* Enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Beta multiplier
* The pair is 2 um long, because at a given current the error from its offset falls as 1/L
* At 0.25 um its offset, near 15 mV at one sigma against a 0.1 V drop on the resistor, spread the LNA current by 30%
* 40 um of 1.41 um res_high_po sets 16 uA a branch at typical, and its width keeps its own mismatch near 0.5%
xna nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb pg nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=40

* Mirror
* One unit is 12 um of 2 um long PMOS carrying 8 uA at typical, long for the ratio and wide enough
* to leave xnb and xpc in saturation at ss_hot
xpa nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Start-up
* The weak pull-up arms the injector until the reference device conducts, then draws about 1 uA
xsup arm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdet arm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinj pg arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Power-down clamps
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffa arm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffm mirror enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Hold gin and gcas at vss in sleep
* The core does not clamp them, so the bias releases them with en and they have settled when clamp falls
xoffg gin enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc gcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source node reference
* A diode like the reference device is nearly flat over temperature, where any I R drop of this bias rises by two thirds
* One unit feeds the diode and the 265 kohm divider, which sets ref at 0.26 of the diode voltage
* so that code 15 stays over 0.36 V at ss_cold
xpz top pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnz top top vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop top ref vss sky130_fd_pr__res_high_po w=0.35 l=210
xrref ref vss vss sky130_fd_pr__res_high_po w=0.35 l=73

* Input gate and cascode gate feeds
* Six units charge the 4 pF gin bypass with about 30 uA at ss_cold, so gin has settled when clamp falls
* Three units charge the 3 pF gcas bypass
* 10 um of res_high_po puts gcas 0.27 V over gin, so M1 keeps 0.32 V of drain-source voltage at typical
* and 0.22 V at ss_cold, which lowers its output conductance and the noise it adds
xpg gin pg vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xpc gcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xrc gcas gin vss sky130_fd_pr__res_high_po w=0.35 l=10

* Core replica
* Thirty-six units feed a quarter of M1 and a quarter of a tail, both at the core's current density,
* so gtail holds near 1.17 mA a side at typical and the replica's source sits with the input nodes
* The tail copy keeps the tails' 2 um finger, because copies of another finger width miss the tail's
* gate voltage by 26 to 75 mV over the corners, and its 0.6 um2 gate keeps the current within about
* 3% at one sigma
xpt gtail pg vdd vdd sky130_fd_pr__pfet_01v8 w=432 l=2 nf=36 ad=62.6 as=66.8 pd=442.4 ps=472.0
xntr replica gtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* String current into the replica node
* 3.5 units match the well string's 30 uA at typical, so the tail copy keeps the core's current
xps replica pg vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=2 nf=4 ad=6.09 as=9.14 pd=44.9 ps=67.3

* Halve the replica node
xrdivide replica half vss sky130_fd_pr__res_high_po w=0.35 l=100
xrhalf half vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* Servo on the input gate
* The pair compares half the replica node with ref, because a PMOS pair at 0.4 V has no tail headroom at ss_cold
* Its wells sit on their common source, and the mirror into the pull-down keeps the gin bypass as the one slow node
* The 1 to 18 pull-down sinks both feeds with the pair near balance, and its 2 um length holds the ratio
* with 0.6 V between the drains
xptail common pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpsense sense half common common sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpref mirror ref common common sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnsense sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpull gin mirror vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.80 pd=41.22 ps=45.80

.ends lna_bias
