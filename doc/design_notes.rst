Design notes
============

These notes keep each design failure met while building ANSLO, with its
cause and its fix, and the runs made by hand outside CI. Figures name the
run that made them.

Core and load
-------------

Input pair sized on gm alone
   The plan expected gm1 near 12 mS and gmb1 near 3 mS at 0.9 mA. The kit's
   nfet_01v8 at 0.15 um has a threshold near 0.75 V with 0.2 V of
   source-to-body bias, and a body transconductance near 1.8 mS, so M1 needs
   80 um to reach Gm1 + gds1 near 14.9 mS. With gmf near 5 mS the input
   conductance is 10.2 mS a side. (Hand sweep of one device at tt.)

Tank tuned high
   The first tank capacitor of 0.36 pF put the gain peak at 2.61 GHz,
   because the mixer gates, device drains and wiring came to less than the
   budgeted 0.32 pF. A 0.45 pF capacitor moved the peak to 2.44 GHz.
   (Core with ideal bias sources at tt.)

Well diode
   The kit's pw2nd diode is the n+ to p-well junction. The p-well to deep
   n-well junction under M1 and M3 is the kit's parasitic pw2dn diode, so
   lna_core uses that one with the well's area and perimeter.

False current on the well
   The well bench first read 0.464 V at code 15 at ff_hot, over the 0.45 V
   limit. The operating point showed about 11 uA entering the well from no
   device. The kit's pw2dn model has a series resistance near 1e-12 ohm for
   this area, so its conductance cancels in the linear solve and leaves
   microamps behind. KLU made the error larger, and a series resistor only
   moved it. A 1 pH tie and then a zero-volt tie cured the operating point
   but not the transient, where the well sat 2 to 3 codes off and a code
   step at ss_cold ran away to 0.83 V. lna_core now models the junction
   with the kit's pw2dn parameters and no series resistance, and the well
   tracks code / 15 of its feed within 0.3 uV (signoff run, row
   well_track).

Input match at the slow corners
   S11 is tightest at ss_cold (-8.20 dB against -8 dB), where the input
   conductance falls to 7.8 mS with the core current. At tt the input node
   shows 9.71 mS and 0.21 pF, inside the 0.35 pF budget (ac deck at tt with
   the node admittance printed), and the coupling capacitor's estimated
   125 fF bottom plate sits on the balun side. A wider M1 (96 and 112 um)
   raised the capacitance more than the conductance and made S11 worse
   (-8.03 and -7.97 dB at ss_cold), so M1 stays at 80 um. Turning the
   cross-coupling capacitors' bottom plates towards the tail gates gained
   0.1 dB. (signoff sim, bench ac, each corner.)

Planted fault for the gain row
   The cross-coupling capacitors wired to the same-side input leave 9.93 dB
   of gain at tt, and the cascode gates tied to gin leave 12.5 dB, so row
   gain_typical catches neither (core with ideal bias sources at tt, by
   hand). The planted fault sizes the tank capacitors for the whole 0.7 pF,
   as if the mixer gates and the devices added nothing, and the gain falls
   to 2.85 dB (signoff run, faults check).

Tank centred for both capacitor corners
   With 0.45 pF the slow corners, whose MIM is high, lost 3.5 dB at the top
   of the band (9.26 dB at ss_cold). A 0.41 pF tank puts the gain peak a
   little above 2.44 GHz at typical, and the worst band edge over the
   corners rose to 10.88 dB, at ff_hot (signoff run, schematic).

Bias
----

Mismatch of the first bias
   The first bias drew 0.94 to 3.33 mA over the 10 mismatch samples at tt,
   so one sample printed no figure. The beta multiplier's pair was 0.25 um
   long, with an offset near 15 mV at one sigma against a resistor drop near
   0.1 V, and the tail copy was a single 0.42 um finger whose threshold
   scattered by about 31 mV and sat 26 to 75 mV off the 5 um fingers over
   the corners. The pair is now 2 um long, the tail copy is one 5 um finger
   under a quarter of M1 at the core's current density, and the mirror units
   are 12 um by 2 um. The 10 samples now give 12.69 to 12.99 dB of gain.

Servo latched at the hot corners
   With a 16 uA servo tail and short diode loads the PMOS pair entered
   triode at ss_hot and ff_hot, and the loop latched with gin at 0.2 V and
   no core current. One mirror unit for the tail, 2 um loads and a 1 to 12
   pull-down ratio put the pair at balance.

Beta multiplier stuck at low current
   A divider that loaded the reference diode made a second stable state,
   and the injector fed from pg into nb was too weak to leave it. The
   divider has its own mirror copy, and the injector pulls pg to vss.

Core current over the corners
   The constant-gm bias on res_high_po gives 0.60 mA a side at ss_cold and
   1.62 mA at ff_hot, with the tails' gm between 4.1 and 6.0 mS. The
   resistor corner alone moves the current by a factor of 1.8. A shorter
   pair would narrow the spread but raise the mismatch as 1/L, so the pair
   stays 2 um long.

Well
----

String feed moved with the corners
   The first string was fed by an nfet follower of gin at a fixed 30 uA.
   Its source sat 60 mV over the input nodes at tt and up to 100 mV over
   them at the hot corners, so code 15 reached 0.493 V at ff_hot. The
   string now hangs on the bias replica's source node, which the servo holds
   where the input nodes sit, and the bias feeds the string's own current
   into that node. Code 15 now reads 0.378 to 0.426 V over the five corners
   (signoff run, row well_top), after a 3% rise of the reference that keeps
   ss_cold clear of the 0.36 V floor.

Wake
----

Current overshoot before READY
   With gin and gcas clamped until clamp fell, the replica's input device
   stayed off, gtail ran to 1.6 V and the tail gates followed it through
   their 30 kohm feeds as soon as clamp fell. The tails then drew 2 mA each
   while gin rose, the supply peaked at 4.5 mA against 1.37 mA at ss_cold,
   and READY rose 62 ns before the current settled. A first try left only
   gin unclamped, but the gcas clamp still held gin at 0.24 V through the
   4.4 um resistor between them. The bias now holds gin and gcas at vss
   while en is low, clamp holds only the tail gates and the well, and six
   mirror units charge gin, so gin, gcas and gtail have settled when clamp
   falls. The supply now rises without overshoot and settles 0.58 us after
   pd falls at ss_cold, 0.23 us before READY (signoff run, rows
   wake_settle and wake_order).

Sequencer
---------

Latch set gate folded into the enable
   Yosys turned the clock gate's set gate and latch into one dlxtn whose
   enable was clk and awake, which put the clock on the latch's own pin and
   raced D against GATE on wake. The netlist instantiates nor2b, dlrtp and
   and2 cells directly under SYNTHESIS, and Icarus runs the same latch in
   behavioural form.

Isolation cells chosen by abc
   abc picked lpflow isolation cells, which carry extra supplies. Synthesis
   now excludes the lpflow and probe cells.

Wake transient step
   With a 0.1 ns step the wake run took 4.4 minutes at tt. A 0.5 ns step
   takes seconds and moves settle_us by 0.4 ns and the final current by
   0.07%, so the sleep and wake benches use 0.5 ns. A maximum step of 50 ps
   stopped ngspice with a timestep too small at a clock edge.

Benches
-------

Noise under KLU
   ngspice 45 refuses .noise under KLU. The noise deck turns it off with
   .options klu=0 on its own line. The same option inside the control
   block does not take.

Single-point noise analysis
   With one frequency point the noise vectors are scalars, so indexing them
   fails. The deck squares inoise_spectrum and reads frequency whole.


Runs outside CI
---------------

Bias start-up on a supply ramp
   ``signoff sim signoff/anslo.toml startup --corner ss_cold`` ramps vdd
   from 0 to 1.62 V in 10 us with en tied to vdd. At 12 us the beta
   multiplier's branch carries 9.9 uA, gtail is 0.944 V, gin 1.258 V, gcas
   1.342 V and the supply draws 1.370 mA, so the bias leaves the
   zero-current state.

Wake with pd toggled
   ``signoff sim signoff/anslo.toml wake_toggle --corner tt`` drops pd at
   501 ns, raises it for 20 ns at 900 ns, after clamp has fallen, and drops
   it again. Counted from the last fall of pd, en rises after 49 ns, clamp
   falls after 299 ns and ready rises after 799 ns. Ready rises once in the
   whole run, so the sequence restarted from its first step.
