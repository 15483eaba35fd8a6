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
   abc picked lpflow isolation cells, which carry extra supplies. The stock
   flow's sky130hd settings leave the lpflow and probe cells out of
   synthesis.

Clock tree ahead of the gate
   With the stock clock tree arguments, the flow found clk and gated_clk as
   clock nets and built a tree on each, so clk drove a clkbuf_8 root and two
   more clkbuf_8 behind delay buffers, which would switch through sleep
   (scratch copy of ``make flow``). buffer_ports left clk alone. The flow
   now builds the tree only on gated_clk, and marks the clk net and the
   three gate cells do not touch before the floorplan. flow/seq_flow.py
   fails when the routed clk net reaches anything but the gate's nor2b and
   and2 inputs, and a scratch copy with a clkbuf_1 ahead of the gate failed
   there.

Gate cells without supplies
   The grid's global connection skips cells marked do not touch (ODB-0383),
   so the three gate cells had no supply in the routed database, and the
   netlist writer stopped at gate_and's open VGND. flow/connect_gate.tcl
   lifts the mark after the grid, connects the supplies and sets it again.

Slow and fast Liberty corners
   On the first routed design, ss_n40C_1v60 left 0.29 ns less setup slack
   than ss_100C_1v60 and ff_n40C_1v95 0.013 ns less hold slack than
   ff_100C_1v95 (OpenROAD sessions by hand, one corner each), so the flow
   repairs and is timed at those two.

Routed netlist in the testbench
   The routed netlist has no parameters, and the flow renames some state
   nets, such as sync_second's, which becomes the output buffer's input. The
   testbench under ROUTED instantiates it without parameters and probes the
   kit cells' pins by the gate's and the registers' instance names. A broken
   netlist could leave the bench waiting for en forever, so the bench ends
   with a failure after 100 us of simulated time.

Sleep current on the routed netlist
   The routed netlist adds port buffers, a clock tree behind the gate,
   larger cells that synthesis chose for speed and the wire capacitance.
   The power-down current went from 0.006 to 0.0055 uA at tt and from
   0.051 to 0.056 uA at ff_hot (``signoff sim`` of bench sleep at each
   corner).

Wake transient step
   With a 0.1 ns step the wake run took 4.4 minutes at tt. A 0.5 ns step
   takes seconds and moves settle_us by 0.4 ns and the final current by
   0.07%, so the sleep and wake benches took 0.5 ns. A maximum step of 50 ps
   stopped ngspice with a timestep too small at a clock edge. The clock
   edges force fine steps whatever the limit, so the wake bench now steps
   at most 2 ns and stops 2 us after pd falls, which moved settle_us by
   43 ps at tt and 4 ps at ss_cold and left the well peak unchanged.

Benches
-------

Noise under KLU
   ngspice 45 refuses .noise under KLU. The noise deck turns it off with
   .options klu=0 on its own line. The same option inside the control
   block does not take.

Single-point noise analysis
   With one frequency point the noise vectors are scalars, so indexing them
   fails. The deck squares inoise_spectrum and reads frequency whole.

Bench time
   A clean clone ran CI in 41 min 41 s, and the benches took stab 2608 s,
   wake 1738 s, sleep 1409 s, well 1063 s and ac 848 s of CPU over their
   runs, and the model bench 28 minutes at ff_cold alone. The stab deck
   solved the operating point five times, once for its op and once in each
   of four ac runs, each with gmin stepping, and one sp analysis now drives
   the four ports at each frequency on one operating point, on KLU, at 14
   points an octave. K moved by at most 0.19% and gcm not at all at tt, and
   a grid ten times finer put K's minimum under both grids. The ac deck
   takes its supply current from the operating point of its ac run and 17
   points across the band, which gave the figures of 81 points. The well
   deck runs on KLU at ngspice's default step, since its transient only
   guards against a failed operating point, and gave the same figures to
   every printed digit. The wake and sleep cuts are in their own notes.
   None of these drops a row, corner, code or sample.

   The table gives each bench's runs in the CI run of a clean clone with
   an empty HOME on the circuit with one-finger tails and the copy of the
   well string, which passed in 22 min 17 s. Each figure is the time from a
   run's log opening to its last write, summed over the run's corners,
   codes and samples, read by measure/bench_time.py. Each run is one
   ngspice thread, but every core was busy, so the figures run above the
   CPU time of a run alone. The configuration anslo took 1223 s, its spec
   check 800 s and its fault check 420 s, and the build before the tests
   took about 115 s. ``make sim`` runs its six benches side by side, and on
   a built tree it took 3 min 3 s, the sleep bench last at 182 s, on the
   circuit before the tail row and the string copy.

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Bench
        - Runs
        - Seconds
        - Longest run
      * - anslo
        - ac
        - 66
        - 613
        - 14
      * - anslo
        - model
        - 5
        - 832
        - 213
      * - anslo
        - noise
        - 16
        - 389
        - 65
      * - anslo
        - seq_bench
        - 1
        - 1
        - 1
      * - anslo
        - seq_flow
        - 1
        - 3
        - 3
      * - anslo
        - seq_reset
        - 1
        - 0
        - 0
      * - anslo
        - sleep
        - 5
        - 892
        - 226
      * - anslo
        - stab
        - 70
        - 886
        - 30
      * - anslo
        - wake
        - 10
        - 1431
        - 178
      * - anslo
        - well
        - 5
        - 424
        - 113
      * - anslo_bias
        - wake
        - 5
        - 688
        - 148
      * - anslo_core
        - ac
        - 5
        - 22
        - 6
      * - anslo_crossings
        - ac
        - 12
        - 166
        - 20
      * - anslo_crossings
        - noise
        - 12
        - 754
        - 109
      * - anslo_well
        - well
        - 5
        - 134
        - 38


Configurations started together
   The extracted bias grew from about 13,400 to 17,800 resistors with the
   copy of the string and the redrawn tail copy, 16,000 of them on vdd and
   vss, and the crossing
   configuration added about 6.5 minutes of CPU. With every configuration
   started at once, a clean clone ran CI green in 25 min 28 s, over the
   25 minutes that CI keeps to, with anslo's spec check at 982 s and its
   fault check at 445 s. The fault check simulates the planted faults' rows
   alone and leaves most cores idle, so ``make signoff`` now starts anslo
   first and the other configurations once anslo's log shows its spec
   verdict, or once it has ended. The next clean-clone run passed in
   22 min 17 s, the others starting after 802 s.

Linearity
---------

Body-bias trim without a maximum
   The well code was meant to cancel the third-order terms of gm and gmb,
   but the two-tone at tt fell from +0.54 dBm at code 0 to +0.21 dBm at
   code 15 on the first cut, with no maximum. Three attempts, each kept in
   runs/body_bias_trim, did not reach the +6 dBm aim. M1's current density
   from 7.6 to 28 uA/um moved IIP3 by 2 dB, the core current from 0.6 to
   1.47 times moved it by 1 dB for each 20%, and linear stand-ins for each
   device class showed that M1's channel sets IM3, since linearising it
   gains 6.5 dB and nothing else moves IIP3 by more than 0.5 dB. About 4 dB
   of that IM3 comes from M1's second-order current at the 40 MHz tone
   spacing, which flows in the input nodes' common mode, whose conductance
   only the transistors set, and mixes again in M1. The code moves IIP3 by
   under 0.6 dB at every size tried, falling as the well rises, so the
   body-bias trim stays open in signoff/pending.

Two-tone record step
   The two-tone deck first took its record after 20 ns, and IIP3 read
   0.06 dB off, because the tail gates take a common-mode step when the
   tones start and settle through their 30 kohm feeds in about 45 ns. The
   record first started at 200 ns. A reltol of 1e-5 put spurs near
   -113 dBV on the odd bins, where the products sit, so the deck holds its
   internal step at the 5 ps record step with reltol 1e-4. With every
   drawn cell extracted with its resistance one run took 26 minutes, so
   the record now starts at 100 ns. At tt and code 8 that moved IIP3 from
   +1.142 to +1.146 dBm and the floor from -145.7 to -127.9 dBV, still
   49 dB under the products, and cut the run to 16 minutes (``signoff sim
   signoff/anslo.toml twotone --corner tt --samples 0``, then with ``--at
   settle=1e-07``).

Model bench
-----------

Tail gates on the absolute node
   The DC sweep's tail gates follow the opposite input through a voltage
   source referred to that input's bias. Before the bias was known the
   reference sat at 0 V, so the first operating point drove the tails
   0.33 V over gtail and settled at 5.9 mA, and each later code crept
   towards the right point. The deck now finds the bias with the tail
   gates on gtail, then sets the references and sweeps (hand run of
   model/dc_sweep.spice at tt).

Common mode held by the source
   Each side first had its own source EMF tied to ground at the input's
   bias, which loads the inputs' common mode with 50 ohm. The balun sits
   behind 5 pF at the 40 MHz tone spacing, so it hardly loads that common
   mode at all. The held common mode read the DC sweep's IIP3 at
   +4.15 dBm at tt and code 8, against +2.94 dBm with one floating
   source across the two 100 ohm resistors, which the deck now uses (hand
   runs of both decks under signoff's start-up file).

Hand runs without signoff's start-up file
   signoff runs ngspice with its own .spiceinit, which sets
   ngbehavior=hsa. Run by hand without it, the same netlists gave 3.13 mA
   of supply current at tt against 2.71 mA, so every hand run of a model
   deck points SPICE_USERINIT_DIR at the folder that signoff writes.

Co-simulation path in a command bench
   signoff puts the project's path in place of $ROOT in the decks that it
   runs, but not in the decks that a command runs, so d_cosim found no
   sequencer and en never rose. The model's wake deck drives en and clamp
   through the kit's buffers at the times that the sequencer makes them,
   since the model's lag starts at en.

Tank fit scale
   A least-squares fit of C and 1/L against w and 1/w lost 1/L to
   rounding, because the two columns differ by twenty orders of magnitude.
   The fit now scales both by the band centre.

Intercept check and the tank's tilt
   The model's two-tone is checked against the intercept of its own
   polynomial, driven alone. At ss_cold the tank sits low in the band, so
   the product at 2.38 GHz gains against its tone and the product at
   2.50 GHz loses, and the two sides differ by 0.9 dB. The check takes the
   mean of the two sides, and the row takes the worse side, as the
   transistor two-tone does. A first tolerance of 0.3 dB failed at ss_hot,
   where the mean sat 0.31 dB over the polynomial's intercept. With linear
   200 fF loads in place of the mixer gates the difference fell to
   0.14 dB, the same as at tt, so the kit's mixer gates add a little
   curvature of their own and the input's slope across the band the rest.
   The check now allows 1 dB, which still catches a 3 or 6 dB slip.

Kinks in the DC sweep at the fast corners
   At ff_cold and codes 1 and 2, and at ff_hot and code 1, the output
   current carries a kink of 3e-6 to 7e-6 of its swing near 56 to 64 mV
   of EMF, inside the two-tone's swing. Tighter tolerances and a smaller
   gmin leave it in place, so it comes from the device models, and the
   sweeps at tt, ss_cold and ss_hot stay within 1e-7. A fifth-order fit
   follows a kink with the wrong fifth-order term, so the cubic alone
   would read IIP3 0.3 dB off the model's two-tone, and the intercept
   check drives the whole fitted polynomial. The fit first allowed a
   residual of 1e-4 of the swing, under which a step of 9e-5 moved IIP3
   by 0.76 dB at tt. It now allows 1e-5, which the kinks pass, so the
   model's IIP3 at these codes stands off its neighbours, by up to 1 dB
   at ff_hot and code 1 (doc/iip3_model.txt). The default code and tt are
   clear of them.

Tail gates followed at unity
   The DC sweep first drove each tail gate with the whole of the opposite
   input's swing, while at 2.44 GHz the coupling capacitor shares it with
   the tail's gate, its bottom plate and the wiring, and passes 0.9435 of
   it at tt. The fuller feedback read the model's IIP3 0.17 dB high. The
   input run now prints that share, and the DC sweep applies it and
   writes the p tail gate's movement, and the bench fails unless the gate
   follows the opposite input by that share within 1%. A first check
   compared the DC sweep's share of the EMF at the input pair with the ac
   run's, within 10%, but the planted gate-resistor fault, which moves the
   ac run alone, then stopped the bench instead of missing row
   model_gain. ngspice only warns about a model card that names a
   parameter the model lacks, so the bench fails on that warning, and on
   a model whose noise figure or wake settling misses the transistors'.

Planted fault for the model
   IIP3 holds more than 8 dB over its limit at every corner, and slips in
   the bias move it little. At ss_cold the DC sweep, with the tail gates
   following at unity, gave -1.6 dBm with the
   gcas offset resistor a tenth of its length, -6.5 dBm and -8.2 dBm with
   the core current halved and cut to a third, and -1.2 dBm with standard
   threshold cascodes, against -1.6 dBm as drawn, so none of these reaches
   -10 dBm. The planted fault enters the input pair's gate resistors in
   kilohms. The DC sweep sees no change, while at 2.44 GHz the gates
   follow the sources, and the model reads 7.0 dB over the transistors at
   tt (signoff sim of bench model on a patched copy).

Noise
-----

Gate resistance
   The kit's models have no gate resistance, so spice/anslo.spice carries
   one resistor in series with each gate port of the core, from fingers
   contacted at both ends at 48 ohm/sq. With the first cut's sizes NF rose
   from 5.66 to 5.83 dB at ss_hot, against the 6 dB limit. The first
   estimates left out the poly contacts. The drawn core has one contact at
   each finger end, and Magic's tech file gives a poly contact 152 ohm, so
   the estimates are now 13.1 ohm for M1 and M3, 21.6 ohm for the tails and
   26.2 ohm for the cascodes, which cost 0.07 dB of NF at ss_hot.

Noise contributions
   ``signoff sim signoff/anslo.toml`` on a copy of the noise deck that
   prints every device's share of the output noise, with the core as
   schematic, gives these shares at code 8.

   .. list-table::
      :header-rows: 1

      * - Source
        - tt
        - ss_hot
      * - Tails Mf1 and Mf2
        - 42.8 %
        - 33.6 %
      * - Input pair M1 and M3
        - 32.6 %
        - 39.9 %
      * - Coil loss resistors
        - 15.6 %
        - 16.6 %
      * - Cascodes M2 and M4
        - 3.4 %
        - 5.0 %
      * - Gate resistors of M1 and M3
        - 2.6 %
        - 2.8 %
      * - Gate resistors of the tails
        - 2.5 %
        - 1.6 %

   NF is 4.57 dB at tt and 5.34 dB at ss_hot there. With the extracted
   core it is 4.72 dB at tt and 5.56 dB at ss_hot.

Noise margin lost to the gate resistors and the layout
   With the gate resistors in place and the core extracted, NF reached
   5.94 dB at ss_hot and code 15. Removing groups of extracted capacitors
   showed that the wiring on d1p and d1n cost 0.10 dB, on inp and inn
   0.12 dB, and on the tail gates 0.07 dB, largely from the pair's drain
   and source straps facing each other in metal 1. The layout now lands
   each column's metal 1 only at its own track, except on the input
   columns, whose li alone would put about 5 ohm in series with each input
   that the capacitance-only extraction would not see. d1p to inp fell
   from 15.6 to 9.2 fF. The circuit then gained margin three ways, each
   run on the schematic at every corner and code. The table gives NF at
   ss_hot and code 15 and at tt and code 8.

   .. list-table::
      :header-rows: 1

      * - Change
        - NF at ss_hot
        - NF at tt
      * - Core current from 30 to 34 and 36 replica units
        - 5.86, 5.78, 5.75 dB
        - 5.02, 4.96, 4.94 dB
      * - gcas offset resistor from 4.4 to 6, 8 and 10 um, M1 drain-source
          from 0.21 to 0.32 V at tt
        - 0.03, 0.04, 0.05 dB lower
        - 0.01, 0.02, 0.03 dB lower
      * - Tails 0.35, 0.25 and 0.18 um long, 20 um wide
        - 5.99, 5.71, 5.71 dB
        - 5.19, 4.91, 4.95 dB
      * - Tails 0.18 then 0.15 um long, as 2 um fingers
        - 5.51, 5.48 dB
        -
      * - Tails 20, 16, 14 and 12 um wide at 0.15 um
        - 5.45, 5.35, 5.32, 5.34 dB
        - 4.80, 4.61, 4.53, 4.47 dB

   Narrower tails lower gmf, which costs gain but lowers the tails' noise,
   which leads at every corner. Narrower tails also raise the input
   conductance where the bias runs low. With fast transistors, high
   resistors and capacitors and -40 C, 16 um tails left S11 at -7.64 dB,
   and 12 um tails give -8.21 dB. The tails are six fingers of 2 um,
   since narrower fingers leave no room for the row's tracks, the tail copy
   is one such finger and the M1 replica four fingers of 3.3 um, a sixth of
   each. Longer tails were worse, because their larger gate capacitance
   takes part of the cross-coupling, and 0.35 um tails put S11 at -7.96 dB
   at ss_cold. The margin to the 6 dB limit is now 0.42 dB on the extracted
   core. The 4.5 dB stretch row at tt is missed by 0.22 dB after these
   three attempts.

Tail fingers of 2.5 um
   Drawn as eight fingers of 2.5 um, the tails broke Magic's via.5a rule
   in 160 places, while 2 um and 3 um fingers were clean, so the tails are
   eight fingers of 2 um.

Supply power
   The core current rose from 0.98 to 1.16 mA a side for the noise margin,
   and supply power from 4.24 to 4.88 mW at typical (wake bench).

Match at the top codes
----------------------

Input nodes rose with the code
   S11 reached -7.96 dB at ss_cold and code 15, because the bias replica of
   M1 had its body on vss while M1's body is the well, so the input nodes
   rose 24 mV from code 8 to 15 while the replica stayed. The replica now
   sits in M1's well in lna_core with the well on its body, and the input
   nodes move 1 to 4 mV from code 0 to 15. The worst S11 is now -9.52 dB at
   ss_cold and code 15, on the extracted core.

Replica drain on gtail
   With its drain on gtail the M1 replica saw 0.53 to 0.64 V against M1's
   0.20 to 0.33 V, and its drain-induced threshold shift held the replica
   node 14 to 39 mV over the input nodes. A sixth-size copy of the cascode
   on gcas now holds the replica's drain where M1's drain sits. With the
   copy of the string below, the input nodes sit 6.5 to 9.8 mV over the
   replica at every corner and crossing but the cold fast ones, where they
   sit 16.6 to 19.4 mV over it (``signoff sim
   crossings/anslo_crossings.toml headroom`` at every corner and crossing,
   codes 0, 8 and 15, ``--schematic``). The string's current no longer
   bears on that gap.

gcas feed in triode
   With 10 um of offset resistor, gcas reached 1.48 V at ss_hot and the
   gcas feed, a mirror unit on pg with 0.2 V of overdrive, sat 60 mV into
   triode, which cut its current by a sixth and the servo's loop gain from
   31 to 14 dB. The feed now takes its gate from its own diode at a quarter
   of the unit's current density, and the offset resistor is 7 um, which
   leaves the feed 28 mV in saturation at ss_hot and M1 70 mV over vdsat
   at ss_cold.

String current into the replica node
   The 3.5 mirror units that fed the well string's current into the
   replica node followed the bias and not the string, whose current is the
   replica voltage over res_high_po. The tail copy then ran off the
   replica's current by the difference, and with the replicas at a sixth of
   the core the core ran 6.8% under its share at ss_cold and 2.4% under at
   ff_cold with every cell extracted. A copy of the string, fifteen
   segments like the string's with their own end contacts, now hangs under
   xncopy. Its gate is joined to the diode xnhold on the replica node, and
   the PMOS mirror xppush and xpinject forces one current through both, so
   the copy's top sits at the replica voltage and xpinject returns the
   copy's current, the string's own, into the node. The copy's 13 kohm
   degenerates xncopy, so the gain around this loop stays near 0.1, and a
   weak pull-up arms xkick, which opens the mirror at wake until xnhold
   conducts.

   Standard-threshold devices left xncopy in triode at ss_cold, where the
   mirror's diode needs 1.4 V, and the core ran 3.6% under. Low-threshold
   devices with the mirror 1.5 um long left -0.9% at ss_cold and +0.5% at
   ff_hot, because the diode's drain sits 0.3 V from xpinject's. At 3 um
   the mirror's output conductance halves that.

   The error is the core tails' current against the same operating point
   with the string fed from an ideal buffer of the replica node and the
   copy's mirror removed, so that no string current reaches the node
   (``python3 measure/string_share.py`` on the folders of ``signoff sim
   signoff/anslo.toml ac --corner CORNER --samples 0 -j 2 --at code=8``,
   with ``--schematic`` for the schematic columns). The units' columns come
   from the circuit before the change, run the same way with xps removed in
   place of the mirror. The error is the same at codes 0 and 15.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Units, schematic
        - Copy, schematic
        - Units, extracted
        - Copy, extracted
      * - tt
        - -0.31%
        - +0.05%
        - -0.02%
        - +0.07%
      * - ss_cold
        - -6.43%
        - -0.40%
        - -6.83%
        - -0.40%
      * - ss_hot
        - +1.20%
        - -0.04%
        -
        -
      * - ff_cold
        - -3.33%
        - +0.16%
        - -2.41%
        - +0.18%
      * - ff_hot
        - +3.55%
        - +0.21%
        -
        -

   At the four process and passives crossings the error stays within
   0.4% on the schematic (``signoff sim crossings/anslo_crossings.toml ac
   --schematic``). Under ten fixed-seed mismatch samples at tt and ss_cold
   (``--samples 10 --schematic``) the current into the node stays within
   -0.72% to +0.19% of the tail copy's current, and the copy's top within
   5.4 mV of the replica. The copy adds 30 uA and its start-up 1 uA, so the
   supply at tt rose from 2.717 to 2.749 mA with every cell extracted (ac
   bench, code 8). With the core back at its share, the extracted supply
   at ss_cold rose from 1.522 to 1.645 mA, and the schematic's at ff_hot
   fell from 4.585 to 4.484 mA. The sleep current at ff_hot rose from
   0.056 to 0.062 uA with every cell extracted (sleep bench), the leakage
   of the new devices. The bias grew from 16262
   to 18681 um2. At 1.62 V, 85 C, slow transistors, low resistors and code
   15, xpinject keeps 219 mV and xncopy 239 mV over vdsat (headroom bench,
   schematic). The servo's phase margin at code 15 on the schematic stays
   76.4, 79.0, 80.1, 72.1 and 70.3 degrees at tt, ss_cold, ss_hot, ff_cold
   and ff_hot (``python3 measure/servo_loop.py`` on the ac folders at
   code 15, loop broken at xpsense's gate), as before the change. At that
   crossing NF at code 0 fell from 6.003 to 5.919 dB with every cell
   extracted (``signoff sim crossings/anslo_crossings.toml noise --corner
   ss_rc_low_hot --samples 0 -j 2``), and at ss_hot it reads 5.883 dB at
   code 15, as in the sign-off run.

Layout
------

Gate contacts at both ends
   The kit's transistor generator contacts alternate ends of the fingers
   for lengths under 0.26 um. The script asks it for both ends and joins
   each end's pads into a bar in poly, li and metal 1.

Magic exits 0 after a Tcl error
   Magic leaves a script at its first error and still exits 0, and it
   draws over cells left by an earlier run. Each script empties its own
   folder under build/layout first, and make checks that the GDS exists
   afterwards.

Ground joined through the substrate
   signoff refuses a vss that is joined only through the substrate, so
   metal 4 spines join the vss rings.

Well junction
   Magic extracts no device for the p-well to deep n-well junction, and
   LVS matches without one, so spice/anslo.spice models it at the top with
   the drawn area of 378.89 um2 and perimeter of 92.22 um, using the kit's
   pw2dn parameters without their series resistance. The kit's pw2dn and
   pw2nd models carry near 1e-12 ohm of series resistance at this area,
   which left microamps of false current on the well. Magic also extracts
   the well's area over the deep n-well as a fixed 45 fF from well to vdd,
   so the well carries about a third more capacitance than the junction
   has. That only slows the well's wake, which row wake_settle covers.

Extraction with resistance
--------------------------

Tails' ground return
   Each vss ring met its metal 4 spine through one stack of single cuts, the
   spines were not joined, and the tails' source current ran through the li
   ring. With the core extracted with its resistance the supply current fell
   from 2.71 to 2.06 mA at tt. The tails' source track now rises through
   via2 and via3 stacks between the units onto a metal 4 strap, 4.70 um
   wide over the tails, which joins the spines and carries the vss port.
   The rings carry 3 uA of core current.

Input and drain links
   Each input landed on one via2 at each end of its link, and the tails'
   0.36 um input track carried a whole side's current over the fingers.
   Each input now has two links, one past the n-well ring and one through
   the pair row beside the tails, each with 2 x 2 via2 cuts at both ends.
   The tails' input tracks are 0.62 um wide over the whole row. The links
   land on 4 via2 cuts at the pair, and the drain risers on 4 via2 cuts at
   the pair and 8 at the cascodes.

Tail columns
   The tails were units of three fingers, whose inner columns carried two
   fingers, 0.66 mA at ff_hot, on two via1 cuts against 0.58 mA. A third
   cut needs a 0.96 um pad, which three tracks over 2 um fingers do not
   leave. The tails are now six one-finger units a side, in the order
   ABBA ABBA ABBA between two-finger dummies, so that every column carries
   one finger on a 0.26 x 0.64 um pad with two via1 cuts. Each unit's gate
   is contacted at both ends.

   With a tap between units the row grew from 15.1 to 24.6 um and NF at
   ss_hot, code 15, rose from 5.876 to 5.946 dB (``signoff sim
   signoff/anslo.toml noise --corner ss_hot --samples 0 --at code=15``,
   with the bias block's new tail copy in both). The units now stand
   0.28 um apart inside the row's tap ring, which brings the row to 15.8 um
   and NF to 5.918 dB. Drain columns in li alone, a wider gap between the
   gate buses and input tracks left at 0.36 um over the fingers each moved
   NF by under 0.005 dB. That leaves the two more drain columns on each
   input as the likely cause of the remaining 0.04 dB, which no run has
   isolated. The source track rises through a
   via2 and via3 stack in each gap between units, 0.40 um tall so that it
   clears the drain pads, except in the two gaps that the well and gtp
   risers cross. Stacks 0.36 um tall broke via2.5 and via3.5 in KLayout.

Wider tracks against their neighbours
   Grown outward by 0.30 um, the cascodes' output tracks came 0.06 um from
   the cascode ring's via stack, so they grow by 0.20 um, to 0.95 um. Once
   the tail row moved the inner links, the input track widened over the
   other input's level met that input's link landing, so the widening now
   starts past it. The bias block's copy stack, lower than its source pad,
   left a notch in metal 2, which metal 2 between them now fills (m2.2 in
   KLayout and met2.2 in Magic, ``signoff run`` of anslo_core and
   anslo_bias).

Via arrays short of metal
   Arrays sized exactly to their cuts fail via2.5 and m3.4 in the kit's
   KLayout deck, because Magic's contact area carries less metal round a cut
   than the deck wants on two adjacent edges. The scripts grow the metal by
   0.03 to 0.05 um round each array.

Current table
   Every path that carries core or tail copy current, sized for 2.23 mA a
   side, the largest met at ff_hot (see Core current at ff_hot), with 10%
   margin, against the kit's limits at 90 C (0.36 mA a cut for mcon,
   0.29 mA for via1, 0.48 mA for via2 and via3, 2.8 mA/um for met1 and
   met2, 6.8 mA/um for met3 and met4). A tail finger and the copy carry a
   sixth of a side. li carries core current only inside each device's own
   columns. The split between each input's two links, 60% through the
   inner one, comes from a resistor model of the drawn metal 2 tracks and
   links, and the split between the drain risers, at most 59% through one,
   from the distances of M1's units to them.

   .. list-table::
      :header-rows: 1

      * - Path
        - Current (mA)
        - Cuts or width
        - Limit (mA)
        - Ratio
      * - Tail columns, one finger
        - 0.37
        - 2 via1
        - 0.58
        - 0.64
      * - Tail source columns, metal 1 contact
        - 0.37
        - 5 mcon
        - 1.80
        - 0.21
      * - Tail source track between stacks, met2
        - 0.59
        - 0.36 um
        - 1.01
        - 0.58
      * - vss stacks, most loaded
        - 1.15
        - 4 via2, 4 via3
        - 1.92
        - 0.60
      * - Metal 4 strap over the tails
        - 4.46
        - 4.70 um
        - 32.0
        - 0.14
      * - Tail input tracks over the fingers, met2
        - 0.96
        - 0.62 um
        - 1.74
        - 0.55
      * - Tail input tracks past the outer units, met2
        - 1.33
        - 0.62 um
        - 1.74
        - 0.76
      * - Inner input links, via2 at each end
        - 1.33
        - 4 via2
        - 1.92
        - 0.69
      * - Inner input links, met3
        - 1.33
        - 0.74 um
        - 5.03
        - 0.26
      * - Outer input links, via2 at each end
        - 0.93
        - 4 via2
        - 1.92
        - 0.48
      * - Pair input tracks, met2
        - 1.33
        - 0.57 um
        - 1.60
        - 0.83
      * - Pair drain tracks, met2
        - 1.11
        - 0.57 um
        - 1.60
        - 0.69
      * - M1 columns, two fingers
        - 0.22
        - 2 via1, 1 mcon
        - 0.58, 0.36
        - 0.38, 0.62
      * - Drain risers, pair end
        - 1.31
        - 4 via2
        - 1.92
        - 0.68
      * - Drain risers, cascode end
        - 1.31
        - 8 via2
        - 3.84
        - 0.34
      * - Drain risers, met3
        - 1.31
        - 0.40 um
        - 2.72
        - 0.48
      * - Cascode columns, two fingers
        - 0.45
        - 2 mcon, 2 via1
        - 0.72, 0.58
        - 0.62, 0.77
      * - Cascode output tracks, met2
        - 2.23
        - 0.95 um
        - 2.66
        - 0.84
      * - Replica columns, two fingers
        - 0.19
        - 1 mcon, 2 via1
        - 0.36, 0.58
        - 0.52, 0.32
      * - Bias tail copy columns, one finger
        - 0.37
        - 2 via1
        - 0.58
        - 0.64
      * - Bias tail copy source stack
        - 0.37
        - 4 via2, 4 via3
        - 1.92
        - 0.19
      * - Bias tail copy source lead, met4 and trunk
        - 0.37
        - 0.86 um, 4 via3
        - 5.85, 1.92
        - 0.06, 0.19
      * - Bias tail copy drain lead, step and trunk
        - 0.37
        - 1 via2, 1 via3
        - 0.48
        - 0.78
      * - Replica cascode xmrc, middle column
        - 0.37
        - 3 via1
        - 0.87
        - 0.43
      * - Replica cascode xmrc leads
        - 0.37
        - 2 via2, 2 via3
        - 0.96
        - 0.39
      * - Bias vdd and vss trunks, met3
        - 0.6
        - 1.2 um
        - 8.2
        - 0.07

   The well string carries 30 uA, and every via there has at least two cuts.

Contacts move the core current
   The extraction gives each diffusion contact about 185 ohm, and a 2 um
   finger's column holds six. The bias block's tail copy was one finger
   whose source reached vss through li and its tap ring, unlike the tails'
   columns, and it lifted gtail and the core current by about 7%, which
   cancelled the tails' own degeneration at tt by chance. The copy is now
   drawn by the same generator call as a tail unit (draw_unit in
   layout/procs.tcl), with both columns in full metal 1, the tails' pads,
   cuts and 0.36 um tracks at their pitch, and its source track rising
   through a 0.78 x 0.86 um stack of 4 via2 and 4 via3 cuts onto a 0.86 um
   metal 4 lead to the vss trunk. At ff_cold, code 8, the tails' source
   terminals sit at 19.0 to 19.1 mV and the copy's at 19.3 mV, and each
   tail finger carries 1.016 times the copy's current (operating point of
   the ac bench's netlist). The supply current with every cell extracted and
   as schematics, code 8, on the shipped circuit with the copy of the string
   (``signoff sim signoff/anslo.toml ac --samples 0 --at code=8`` at the
   five corners, then with ``--schematic``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Extracted (mA)
        - Schematic (mA)
        - Difference
      * - tt
        - 2.735
        - 2.731
        - +0.15%
      * - ss_cold
        - 1.637
        - 1.637
        - +0.01%
      * - ss_hot
        - 2.527
        - 2.524
        - +0.09%
      * - ff_cold
        - 2.807
        - 2.803
        - +0.16%
      * - ff_hot
        - 4.611
        - 4.593
        - +0.38%

Finger count in the kit's model
   With the copy drawn as a tail unit, the supply current with every cell
   extracted still read 5.2% under the schematic's at ss_cold and 5.4% over
   at ff_cold (ac bench, code 8). At the same bias the kit's nfet_01v8
   model gives one device of six 2 um fingers 3.2% more current than six
   single fingers at the ss corner and 2.6% less at ff, and one device of
   four 2.5 um fingers 2 um long 1.8% more and 1.5% less than four single
   ones (a hand deck at tt, ss and ff). The extraction lists each finger as
   a device of its own, so the schematic's tails moved against the copy,
   and xnb against xna in the beta multiplier, by those amounts. The
   schematics now list the tails and xnb as single fingers, as drawn. The
   PMOS mirror units, 1.5 um long, move by under 0.3%.

Crossing rows
   signoff/anslo_crossings.toml holds nf, s11 and gain at codes 0, 8 and 15
   at the four process and passives crossings, with every drawn cell
   extracted with its resistance. signoff refuses a configuration of kind
   analog without a typical corner, so it is of kind models, like
   signoff/anslo.toml. Its first run listed only the drawn cells, and every
   noise run stopped on an unknown subcircuit lna_input, so it lists all
   five cells as signoff/anslo.toml does. On the
   circuit before the tail row and the string copy, NF read 6.003 dB at
   slow transistors, 1.62 V, 85 C, low resistors and capacitors and code 0.
   The copy of the string alone brought it to 5.919 dB and the tail row
   alone to 6.041 dB, and with both it reads 5.958 dB, under the 6 dB row
   but over the 5.9 dB aim of its stretch row (``signoff run
   signoff/anslo_crossings.toml``). The run takes about 6.5 minutes of CPU.

Gate resistance counted twice
   Magic puts each finger's gate terminal at the finger's middle, so the
   extraction with resistance carries the finger poly, 839 ohm from each
   end bar of a 5 um M1 finger. That is 26.2 ohm for the 16 fingers of M1,
   about three times the distributed figure of a finger contacted at both
   ends, and the top's estimates counted the same poly again. The top now
   joins the core's gate ports straight to their feeds, and the extraction
   alone carries the gate resistance.

Wire loads counted twice
   The top added 20 fF on each input, 15 fF on each output and estimates on
   the tail gates, gin, gcas and the well, while the extracted core carries
   its own wiring on those nets (30 fF on each input). The top now keeps
   only the routes between blocks, at 0.09 fF/um of met3 over their
   lengths. The tank capacitor went from 14.2 to 14.3 um square, which
   balances the worst band edge between ff_hot and the slow corners
   (``signoff sim signoff/anslo.toml ac`` at ss_cold, ff_hot and tt with
   14.2, 14.4 and 14.6 um, then 14.3 um).

Noise with resistance
   With the core extracted with its resistance row nf read 6.05 dB at
   ss_hot and code 15, over the 6 dB limit. A breakdown of the output noise
   powers there gave the pair's channels 37%, the tails' 23%, the coil loss
   16%, the cascodes' 10% and the core's resistors 14%, of which the gate
   nets of the pair took 6.4%. The attempts below each ran noise at ss_hot
   and code 15 (``signoff sim signoff/anslo.toml noise --corner ss_hot
   --samples 0 --at code=15``) and ac at every corner.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - NF at ss_hot
        - Worst S11, worst gain
      * - Start
        - 6.05 dB
        - -9.44 dB, 10.62 dB
      * - Pair as 32 fingers of 2.5 um, links landing within the track
        - 5.95 dB
        - -8.78 dB, 10.52 dB
      * - Metal 3 straps over the pair's input tracks
        - 5.98 to 6.00 dB
        - dropped, their capacitance cost more than their resistance
      * - Input tracks widened to 1.44 um on the port side
        - 5.94 dB
        -
      * - Cascodes as 10 fingers of 4 um
        - 5.90 dB
        - -8.86 dB, 10.46 dB
      * - Pair as 20 fingers of 4 um
        - 5.915 dB
        - -9.15 dB, 10.58 dB
      * - Two via1 cuts a pair column, kept
        - 5.91 dB
        - -9.16 dB, 10.59 dB

   Poly contacts along the gate bars, wider tail tracks, a third input link
   and one-finger tail units gained nothing. With every core resistor made
   noiseless the final layout reads 5.52 dB, so the 5.5 dB aim is out of
   reach by layout alone. The finger poly makes up about 8% of the noise,
   and the extraction counts it at three times its distributed figure.
   A core current 8% higher (26 tail copy units) gained only 0.055 dB.

Core current at ff_hot
   The core's wiring was first sized for 1.62 mA a side, the current of
   the first bias, and the extracted LNA came to draw 4.76 mA at ff_hot
   (ac bench, code 0), about 2 mA a side, which put the tail columns and
   the tails' source track 5 to 15% over the kit's limits. The largest
   side current met is 2.23 mA, in the p side's coil in sample 5 of a
   10-sample mismatch run at ff_hot, code 8 (``signoff sim
   signoff/anslo.toml ac --corner ff_hot --samples 10``, 5.08 mA supply,
   layout before the one-finger tails). The same run on the shipped layout
   reads 4.42 to 5.08 mA, and 2.23 mA on the p side in sample 5. Every
   path in the current table is sized for 2.23 mA a side with 10% margin,
   at most 0.91 of its limit. With the copy of the string the LNA draws
   4.61 mA at ff_hot and code 0, and the same mismatch run reads 4.25 to
   4.85 mA, under the 5.08 mA that the sizing took (``signoff sim
   signoff/anslo.toml ac --corner ff_hot --samples 10``).

Model's DC sweep on the extracted bias and well
   signoff's start-up file sets ngbehavior=hsa, which the kit needs to read
   its models, and under it ngspice starts every point of a DC sweep again
   from the junction guesses. Each of the model bench's 656 points fell
   back to dynamic gmin stepping, 661 times at ff_cold, so the bench took
   28 minutes at ff_cold with the bias and the well as schematics, and 30
   to 50 minutes a corner with them extracted. The DC sweep now unsets
   ngbehavior and reads a script whose first line is \*ng_script, which
   makes ngspice take up the cleared setting after the models are read,
   and each point starts from the one before. With the extracted bias and
   well in circuit a code step still took 70 to 300 Newton iterations of
   30 ms, and fell back to gmin stepping at ff_cold, where one sweep
   through the 16 codes took 9 minutes. A transient that stepped the codes
   1 us apart left the well 0.5 mV short of settled. So the bench splits
   the work. model/bias.spice finds the whole LNA's operating point at each
   code with KLU, in 27 s at tt and 64 s at ff_cold, and
   model/dc_sweep.spice runs one sweep through every code on the core
   alone, with gin, gcas, gtail, the replica's nodes and the well held at
   that code's voltages, about each code's input bias, which
   model/dc_centre.spice finds on the same circuit. No DC current flows
   between the held nodes and the core's signal path. At tt and code 8 the held
   sweep's output currents came within 1.3 nA of a sweep with the extracted
   bias and well in circuit, and both read the DC IIP3 at +2.6353 dBm (hand
   runs of both decks on the model bench's tt netlists). The model's wake
   run now stops at 1.2 us with a 2 ns step limit, which moved its settling
   by 0.4 ns and its final current by 0.03%, and the input run also gives
   the transistors' gain that the model meets, which took a run of its own
   with the same circuit and drive. At ff_cold the bench's command took
   210 s before these two cuts (signoff sim of bench model, beside three
   other simulations).

Planted fault for the model row
   The gate resistor fault, which entered the top's gate estimates in
   kilohms, went with the estimates. A fault that swapped the core's tail
   gate ports in the top's instance line took the transistors' gain at tt
   from 13.36 to 10.65 dB, but the model's gain fell with it, to 11.07 dB,
   because the model's input run sees the changed input admittance, so
   model_gain read 0.42 dB and caught nothing (model bench at tt by hand).
   The model's DC sweep builds its own core instance, so a slip on the
   top's instance line reaches the model only through the runs of the
   whole LNA, which measure the input and the tank but not the pair's
   transconductance. tests/faults/cascode_gate_on_gin.patch ties the n
   side's cascode gate to gin in place of gcas, one word on that line. At
   tt the transistors' gain falls from 13.51 to 12.87 dB, which every gain
   row still passes, while the model stays at 14.13 dB, and model_gain
   reads 1.27 dB against its 1 dB limit (signoff sim of bench model at tt
   on a patched copy). The first fault check, ``signoff run
   signoff/anslo.toml --only faults``, found no catch. The DC sweep then
   took each code's input bias from the whole LNA, where the slip moves
   the n input 36 mV, so the sweep's n tail gate sat 34 mV off gtail, and
   at ff_hot the bench stopped on a kink of 1.07e-5 of the swing at code 7.
   A run that stops makes the row an error at that corner, which is no
   catch. The centre run now finds each code's input bias on the sweep's
   own circuit. On the patched copy model_gain then read 1.27 dB at tt,
   1.50 dB at ss_hot, 1.63 dB at ff_hot, 0.85 dB at ss_cold and 0.74 dB at
   ff_cold (signoff sim of bench model at each corner).

KLU for the transient benches
   On the extracted cells Sparse took 26 ms an iteration, and the swing
   bench a minute a power. KLU took a quarter of that, so the wake, sleep,
   swing and two-tone decks select it. The noise decks stay on Sparse,
   which .noise needs.

Bias headroom
   At slow transistors, 1.62 V, 85 C, low resistors and code 15, xnb sat
   69 mV into triode, because pg sat 1.21 V under vdd. The mirror units are
   now 24 um at 1.5 um (two 12 um fingers, against 12 um at 2 um), the beta
   multiplier pair is 1.25 times wider and xrb 35.4 um long, which keeps
   the core current within 2% of the first bias at every corner. Units
   three times wide at 2 um tripled the capacitance on pg and slowed the
   wake at ss_cold to 0.776 us. Widening xnb alone left its margin, which
   pg - nb and its threshold set, unchanged. A pair 1.5 to 2 times wider
   moved the current 4 to 10% with temperature, and low-threshold mirror
   units raised it 6 to 16%. The gcas feed and M1 can't both keep 50 mV
   there, since their margins share about 0.45 V less the input node
   voltage. VDS - VDSAT at that crossing, code 15, both blocks as
   schematics (``signoff sim crossings/anslo_crossings.toml headroom
   --corner ss_rc_low_hot --at code=15 --schematic --samples 0``), in mV:

   .. list-table::
      :header-rows: 1

      * - Device
        - Before
        - After
      * - xnb
        - -69
        - 67
      * - xpa, xpb
        - 294, 968
        - 401, 933
      * - xnlow, xplow
        - 135, 900
        - 203, 880
      * - xpg
        - 68
        - 120
      * - xpc (gcas feed)
        - -31
        - -38
      * - xpt, xntr
        - 47, 94
        - 58, 84
      * - xmrc, xps, xptail
        - 494, 955, 247
        - 534, 1021, 308
      * - xpsense, xpref
        - 222, 257
        - 211, 255
      * - xm1, xm3
        - 43
        - 38
      * - xmr (replica)
        - 34
        - 35
      * - xmf1, xmf2
        - 96
        - 85
      * - xm2, xm4
        - 763
        - 740

   The servo's phase margin, with the loop broken at xpsense's gate, code
   15, is 73.0 degrees at that crossing (loop gain 11.2 dB), 67.7 degrees at
   ff_cold and 65.4 degrees at ff_hot, with gain margins near 20 dB.

Cascode gate headroom at the crossings
   Swept over all nine corners and codes 0, 8 and 15 (``signoff sim
   crossings/anslo_crossings.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot
   --at code=0,8,15 --schematic --samples 0``), the gcas feed is worst at
   code 0, 55 mV into triode at ss_rc_low_hot, and the replica keeps 44 mV
   at ss_cold and code 15. gcas rides on gin, which carries M1's threshold,
   so at ss_rc_low_hot gcas falls about 50 mV from code 0 to code 15. The
   feed binds at code 0 and M1 at code 15, and no offset resistor serves
   both. Three attempts, kept in runs/bias_crossing_headroom, widened the
   cascodes to 96 and 128 um and put their bodies on the well, with the
   feed at a quarter of its current density and a wider replica cascode.
   The best, bodies on the well, leaves the feed 48.5 mV at ss_rc_low_hot
   and code 0, and every attempt raises the schematic NF at ss_hot by 0.11
   to 0.19 dB, from 5.16 dB, through the cascodes' drain capacitance:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst margin (mV)
        - NF at ss_hot (dB)
        - Worst gain (dB)
        - Worst S11 (dB)
      * - Commit 5550da0
        - -55.4
        - 5.160
        - 11.31
        - -10.10
      * - Cascodes 96 um
        - 16.3
        - 5.272
        - 10.46
        - -9.75
      * - Cascodes 128 um
        - 42.4
        - 5.354
        - 9.67
        - -9.53
      * - Cascodes 96 um on the well
        - 48.5
        - 5.297
        - 10.39
        - -9.72

   The figures are schematic, from the ac and noise benches at the five
   corners and codes 0, 8 and 15. No attempt was drawn, so none ran
   extracted, and the circuit is unchanged. A fix needs a cascode gate
   that does not follow M1's threshold, for example one servoed on the
   replica's drain.

Well overshoot in the wake
   At ss_cold and code 15 the well peaked at 0.478 V after clamp fell
   (wake bench, new figure well_peak_v). The string follows the bias
   replica node, which overshoots by 0.2 V for about 40 ns while gin
   settles, and at code 15 the tap reaches the well through only its
   switches. A 20 kohm res_high_po filter in lna_input, into the well's
   4 pF bypass, holds the peak at 0.382 V there, and settle_us moved from
   0.571 to 0.584 us. Row well_peak holds it at code 15 at every corner.

Sleep current with junction areas
   The kit's sky130_fd_sc_hd netlists give their transistors no junction
   areas. flow/extract_seq.py extracts the routed 6_final.gds flat in Magic
   with areas and perimeters, and the sleep bench simulates that netlist,
   596 devices with 176 um2 of drain and source, as many of each model and
   size as the 42 placed cells hold. i_pd_ua moved from 0.0055032 to
   0.0052869 uA at tt and from 0.0556585 to 0.0558128 uA at ff_hot
   (``signoff sim signoff/anslo.toml sleep``), so the junctions add about
   0.07 nA. Magic exits 0 when it can't find its script, and a load of a
   missing top cell makes an empty one, so the script passes absolute
   paths, checks the cell list and accepts a run only when Magic prints its
   last line. With hierarchy on, ext2spice writes negative capacitors, so
   the netlist is written flat.

Sleep current read from the averaged current
   The sleep bench averaged i(vdd) after the run. Each clock edge moves
   about 4.5 fC through vdd each way, against a few hundredths of a
   femtocoulomb of leakage a period, and the average misweighs the first
   step after each edge. With the same window and a 0.5 ns step, a run
   3.05 us long read 3.80 nA at tt against 5.44 nA for a run of 2 us, and a
   5 ns step read 27.6 nA. The bench now feeds i(vdd) into 1 F, so that the
   solver integrates the charge by its own method, and divides the charge
   of whole clock periods, each window edge a quarter period after a
   rising clock edge, by their length. Over periods 32 to 64 it read
   1.33 nA at tt, 0.67 nA at ss_cold and 51.5 nA at ff_hot (signoff sim of
   bench sleep). With the clock held still the DC current at tt is
   1.17 nA. Periods 32 to 48 and 48 to 64 agree within 0.8% at these three
   corners, so the bench stops after period 48 and reads periods 32 to 48.
   The figure moves by about 2% with the step limit between 0.5 and 2 ns,
   so the bench keeps 1 ns. Some periods from about 0.94 us on read a few
   percent high at every step limit tried, which bounds the figure's
   accuracy to a few percent, while ff_hot stands 19 times under the
   limit.

lna_bias layout
   The bias is drawn in rows of kit-generator unit cells, each row in its
   own tap ring, with metal 2 tracks over the fingers and one metal 3 trunk
   a net in a central channel. Stacked vias on 0.4 um trunks held no via3
   cut, which left the right-hand rows open in LVS, so the trunks are at
   least 0.5 um. Short two-finger gates contacted at both ends left their
   poly pads 0.15 um apart, so the pads join into bars. The cell is about
   ten times the core's area, mostly empty space beside the narrow rows.

lna_well layout
   The metal 1 lead from the en riser first stopped 0.1 um short of the
   feed switch's gate bar, so a net floated in LVS. The string's 30 uA
   first returned through li and the ring to a vss label 12 um away, and
   code 0 sat 0.43 to 0.62 mV over vss. Metal 1 now takes the string's foot
   straight into the vss metal, and code 0 reads 2.4 to 3.7 uV. The
   extraction keeps the two end dummies with every terminal on vss, so the
   schematic carries them as xdummy_left and xdummy_right.

Records on the shipped circuit
   After the tail row and the copy of the string, ``make iip3-model``,
   ``make two-tone-extracted``, ``make mixer``, ``make iip3-codes`` and
   ``make crossings`` ran on the shipped circuit, side by side with ``make
   swing`` on the eight cores. With up to twelve simulations at once each
   run took about twice its time alone. All five corners of the swing
   bench passed the bench's 60-minute limit and stopped, so ``make swing``
   wrote no record. A second ``make swing JOBS=5`` had not ended when this
   change was committed, so doc/swing.txt still comes from the circuit
   before the pair's 4 um fingers, as signoff/pending lists. ``make mixer``
   runs its four two-tones together.

Runs outside CI
---------------

Bias start-up on a supply ramp
   ``signoff sim signoff/anslo.toml startup --corner ss_cold`` ramps vdd
   from 0 to 1.62 V in 10 us with en tied to vdd. At 12 us the beta
   multiplier's branch carries 9.9 uA, gtail is 0.994 V, gin 1.238 V, gcas
   1.408 V and the supply draws 1.573 mA, so the bias leaves the
   zero-current state. The run was repeated on the final circuit, with the
   core extracted.

Wake with pd toggled
   ``signoff sim signoff/anslo.toml wake_toggle --corner tt`` drops pd at
   501 ns, raises it for 20 ns at 900 ns, after clamp has fallen, and drops
   it again. Counted from the last fall of pd, en rises after 49 ns, clamp
   falls after 299 ns and ready rises after 799 ns. Ready rises once in the
   whole run, so the sequence restarted from its first step. The figures
   are the same on the final circuit.

Two-tone IIP3 against the code
   ``make iip3-codes`` runs bench twotone through ``signoff sim
   signoff/anslo.toml``, one code a run, so the drawn cells are extracted
   with their resistance and the other blocks are transistors. Tones are at
   2.42 and 2.46 GHz, each -30 dBm available from the 2 x 100 ohm source,
   and IIP3 is the worse of the two IM3 sides. The script writes
   build/iip3/codes.txt. With about ten simulations on the eight cores each
   two-tone took about 28 minutes, against 16 alone, so the sweep at tt now
   takes codes 0, 4, 8, 12 and 15, and the model's record gives every code.
   The table comes from ``make iip3-codes JOBS=4`` on the shipped circuit.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - IIP3 (dBm)
        - Lower side (dBm)
        - Upper side (dBm)
      * - tt
        - 0
        - 1.33
        - 1.84
        - 1.33
      * - tt
        - 4
        - 1.24
        - 1.74
        - 1.24
      * - tt
        - 8
        - 1.11
        - 1.61
        - 1.11
      * - tt
        - 12
        - 0.94
        - 1.44
        - 0.94
      * - tt
        - 15
        - 0.77
        - 1.27
        - 0.77
      * - ss_cold
        - 0
        - -2.57
        - -2.57
        - -2.08
      * - ss_cold
        - 8
        - -2.80
        - -2.80
        - -2.30
      * - ss_cold
        - 15
        - -3.15
        - -3.15
        - -2.62
      * - ff_hot
        - 0
        - 4.41
        - 5.75
        - 4.41
      * - ff_hot
        - 8
        - 4.32
        - 5.65
        - 4.32
      * - ff_hot
        - 15
        - 4.22
        - 5.55
        - 4.22

   At tt IIP3 falls steadily with the code, from +1.33 dBm at code 0 to
   +0.77 dBm at code 15, so the curve has its maximum at code 0, an
   end of the range. The default code is 0.23 dB under the best at tt,
   0.24 dB at ss_cold and 0.10 dB at ff_hot, so the aims of +6 dBm at the default
   code and of 3 dB from the best code at ss_cold and ff_hot are not met.

Crossings
   ``make crossings`` runs ac, noise and stab at codes 0, 8 and 15, and
   well, sleep and wake, at the eight crossings that the corners leave out:
   ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, tt at -40 and 85 C, ss
   with low resistors and capacitors at -40 and 85 C, and ff with high ones
   at -40 and 85 C. It writes build/crossings/table.txt and takes every
   verdict from signoff's row lines. On the 16 um tails, ff with high
   resistors and capacitors at -40 C left S11 at -7.64 dB, because the
   constant-gm bias runs the core lowest there and the input conductance
   fell to 2.9 mS against 5 mS, which the 12 um tails mended. On the shipped
   circuit, with every drawn cell extracted with its resistance, all 96
   runs ended and every judged figure met its limit (``make crossings
   JOBS=3``, beside the other records). Two sleep runs, at tt and -40 C and
   at ss with low resistors and capacitors and -40 C, read 0.96 and
   0.67 nA, and signoff left row pd_current unjudged there, since a figure
   a thousandth of its limit seemed to lack its unit's prefix. The sleep
   bench now lists i_pd_ua in as_printed. The worst figures:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Worst
        - At
      * - Gain
        - 9.92 dB
        - ss, low R and C, 85 C, code 15
      * - NF
        - 5.96 dB
        - ss, low R and C, 85 C, code 0
      * - S11
        - -9.29 dB
        - ff, high R and C, -40 C, codes 0 and 15
      * - K
        - 4.21
        - ff at 1.62 V and 85 C, code 0
      * - Common-mode input conductance
        - 0.71 mS
        - ff at 1.62 V and 85 C, code 15
      * - Port conductance
        - 0.153 mS
        - ss at 1.98 V and -40 C, code 0
      * - Well at code 15
        - 0.374 to 0.423 V
        - over the crossings
      * - Power-down current
        - 0.062 uA
        - ff, high R and C, 85 C
      * - Settle after pd falls
        - 0.62 us
        - ff, high R and C, -40 C
      * - READY after the current settles
        - 0.19 us
        - ff, high R and C, -40 C

   At the crossing of ss, low resistors and capacitors and 85 C the gcas
   feed sits in triode and M1 and its replica keep under 50 mV over vdsat,
   as bias_crossing_headroom in signoff/pending records, with every figure
   still met.

Well at code 15 under mismatch
   ``signoff sim signoff/anslo.toml well --corner ss_cold --samples 10
   --seed 4`` put code 15 at 0.3589 V, under the 0.36 V floor of row
   well_top. The reference divider now sets ref 2.7% higher, and with seeds
   1 and 4 code 15 lies between 0.3658 and 0.3934 V over the 20 samples,
   with the well within 1.70 mV of code / 15 of its feed. Code 15 reads
   0.433 V at ff_hot without mismatch. CI runs the well rows without
   mismatch.
