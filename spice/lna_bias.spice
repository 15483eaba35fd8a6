* ANSLO bias

.subckt lna_bias gin gcas gtail replica replica_drain en vdd vss

* Enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Beta multiplier
* The pair is 2 um long, because at a given current the error from its offset falls as 1/L
* At 0.25 um its offset, near 15 mV at one sigma against a 0.1 V drop on the resistor, spread the LNA current by 30%
* 35.4 um of 1.41 um res_high_po sets 16 uA a branch at typical, and its width keeps its own mismatch near 0.5%
* The pair is 1.25 times as wide as at first, which lowers nb and keeps xnb out of triode at 1.62 V and 85 C
* with slow transistors and low resistors. The shorter resistor restores the current, which stays within
* 2% of the narrower pair's at every corner, where a wider pair would drift 4 to 9% with temperature.
xna nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* xnb is four single fingers, as drawn and as xna, since the kit's model moves one device of four
* fingers by 2% against four single ones at the process corners
xnba pg nb nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnbb pg nb nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnbc pg nb nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnbd pg nb nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=35.4

* Mirror
* One unit is two 12 um fingers of 1.5 um long PMOS carrying 8 uA at typical, long for the ratio
* Twice the first width at three quarters of its length lowers the units' overdrive, which lifts pg for
* xnb and gives the tail copy and the gin feed their drain headroom at 1.62 V. The units' gate area,
* which sets how fast pg settles in the wake, stays 1.5 times the first design's.
xpa nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* Start-up
* The weak pull-up arms the injector until the reference device conducts, then draws about 1 uA
xsup arm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdet arm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinj pg arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Low-overdrive gate for the gcas feed
* A copy of the reference branch runs a wide diode in weak inversion, so the gcas feed needs little
* drain voltage, and its 1 um length keeps the gate charge small enough to settle within the wake
xnlow low nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplow low low vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* Power-down clamps
xofflow low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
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
* One unit feeds the diode and the 267 kohm divider, which sets ref at 0.263 of the diode voltage
* so that code 15 stays over 0.36 V at ss_cold, with mismatch too
xpz top pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnz top top vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop top ref vss sky130_fd_pr__res_high_po w=0.35 l=210
xrref ref vss vss sky130_fd_pr__res_high_po w=0.35 l=75

* Input gate and cascode gate feeds
* Six units charge the 4 pF gin bypass with about 30 uA at ss_cold, so gin has settled when clamp falls
* The gcas feed takes one and a half units' current from its own low-overdrive gate, so it stays in
* saturation with gcas near 1.45 V at ss_hot, where a mirror unit on pg would need 0.2 V more
* 7 um of res_high_po puts gcas about 0.2 V over gin, which gives M1 70 mV over vdsat at ss_cold
xpg gin pg vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1.5 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
xpc gcas low vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
xrc gcas gin vss sky130_fd_pr__res_high_po w=0.35 l=7

* Core replica
* Twenty-four units feed a sixth of M1 and a sixth of a tail, both at the core's current density,
* so gtail holds near 1.17 mA a side at typical and the replica's source sits within 10 mV under the
* input nodes, and within 20 mV at ff_cold
* The tail copy keeps the tails' 2 um finger, because copies of another finger width miss the tail's
* gate voltage by 26 to 75 mV over the corners. Its single finger spreads the core current by about
* 5% at one sigma, which the match and gain keep margin for.
xpt gtail pg vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1.5 nf=48 ad=83.52 as=87 pd=589.92 ps=614.5
xntr replica gtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode of the M1 replica
* A sixth of M2 on gcas holds the replica's drain where M1's drain sits, so both see the same
* drain-induced threshold shift
xmrc gtail gcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=2 ad=0.96 as=1.91 pd=7.18 ps=14.36

* String current into the replica node
* The well string draws V(replica) / R from the replica node, which a current set by the bias can
* match at one corner only. A copy of the string hangs under xncopy, whose gate is joined to the
* diode xnhold on the replica node, and the mirror forces one current through both, so the copy's
* top sits at the replica voltage and xpinject returns the copy's current, the string's own.
* Around the loop the copy's 13 kohm degenerates xncopy, so its gain stays near 0.1.
* The mirror is low-threshold, because its diode stands on the copy and xncopy, and a standard
* unit needs 1.4 V at ss_cold. At 3 um its output conductance keeps the 0.3 V between its two
* drains under 0.4% of the core current, where 1.5 um left 0.9%.
xpinject hold push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xppush push push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* The low-threshold pair keeps xncopy 0.15 V out of triode at ss_cold, and its 40 um2 each
* offsets the copy by about 1 mV at one sigma
xnhold hold hold replica vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncopy push hold copy vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Copy of the well string
* Fifteen segments like the string's keep the same share of contact resistance, which has its own
* corner and no temperature coefficient. The string's feed switch, under 2 mV, is not copied.
xcopy15 copy copy14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy14 copy14 copy13 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy13 copy13 copy12 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy12 copy12 copy11 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy11 copy11 copy10 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy10 copy10 copy9 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy9 copy9 copy8 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy8 copy8 copy7 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy7 copy7 copy6 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy6 copy6 copy5 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy5 copy5 copy4 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy4 copy4 copy3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy3 copy3 copy2 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy2 copy2 copy1 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy1 copy1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy_left vss vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7
xcopy_right vss vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7

* Start the copy's loop
* With no current in the loop its nodes rest, so a weak pull-up arms xkick, which opens the mirror
* until xnhold conducts, and then draws about 1 uA
xkickup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkicksense kick hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick push kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Power down the copy's loop
xoffpush push en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoffhold hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffkick kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Halve the replica node
xrdivide replica half vss sky130_fd_pr__res_high_po w=0.35 l=100
xrhalf half vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* Servo on the input gate
* The pair compares half the replica node with ref, because a PMOS pair at 0.4 V has no tail headroom at ss_cold
* Its wells sit on their common source, and the mirror into the pull-down keeps the gin bypass as the one slow node
* The 1 to 18 pull-down sinks both feeds with the pair near balance, and its 2 um length holds the ratio
* with 0.6 V between the drains
xptail common pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpsense sense half common common sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpref mirror ref common common sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnsense sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpull gin mirror vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.80 pd=41.22 ps=45.80

.ends lna_bias
