* ANSLO LNA core

.subckt lna_core outp outn inp inn gtp gtn gin gcas well clamp vdd vss

* Input pair in the isolated p-well
* 16 fingers of 5 um give gm1 + gmb1 near 14 mS at 0.9 mA, so Gm1 + gds1 - gmf is 10 mS
xm1 d1p gin inp well sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.05 as=11.60 pd=95.22 ps=84.64
xm3 d1n gin inn well sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.05 as=11.60 pd=95.22 ps=84.64

* Cross-coupled tails
* L of 0.25 um holds gds near 0.3 mS and vdsat near 0.2 V at gmf of 5 mS
xmf1 inp gtp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmf2 inn gtn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Cascodes
* Low-threshold devices keep gcas under the bias mirror's headroom at 1.62 V
xm2 outp gcas d1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=6.53 pd=42.32 ps=47.61
xm4 outn gcas d1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=6.53 pd=42.32 ps=47.61

* Isolated p-well to deep n-well junction
* The well under M1 and M3 is about 30 um by 14 um, with the deep n-well tied to vdd
* The junction takes the kit's pw2dn parameters without its series resistance. The kit's own model
* gives 1e-12 ohm at this area, whose conductance cancels in the solve and leaves microamps of false
* current on the well in the operating point and in transient.
dwell well vdd well_junction area=420 pj=88
.model well_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30

* Clamps to vss while clamp is high
* gin and gcas are left to the bias, which holds them at vss while en is low, so the replica has
* settled gin, gcas and gtail before clamp releases the tails. Each clamp holds a node with at most
* 4 pF, so 1 um devices discharge it within 100 ns.
xcgtp gtp clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgtn gtn clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcwell well clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_core
