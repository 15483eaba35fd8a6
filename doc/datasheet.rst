ANSLO datasheet
===============

ANSLO is a low-noise amplifier hard macro for the 2.40 to 2.48 GHz band of a
wireless sensor radio, on SKY130. It takes RF from a 200 ohm differential
balun and drives the gates of a passive mixer directly. Between packets it
sleeps on well under a microamp and wakes in under a microsecond.

The amplifier is a differential common-gate stage. Each input node is the
source of an input device (M1, M3) and the drain of a tail (Mf1, Mf2) whose
gate follows the opposite input, so the tails cancel part of the
differential input conductance and the input pair can carry more than the
10 mS a side that the match allows. Cascodes feed a 6 nH coil and a MIM
capacitor on each side. The input pair sits in an isolated p-well, whose
voltage a four-bit code sets from 0 to about 0.4 V. A constant-gm bias
holds the core current, and a small sequencer clocked at 32 MHz brings the
bias up, then releases the clamps, then raises READY.

.. image:: lna_core.png
   :alt: Drawn core with the input pair, tails, cascodes and clamps
   :width: 60%

The drawn core above holds the input pair and its bias replica in the
isolated p-well, the tails, the cascodes and the clamps. The bias and the well
string are drawn cells of their own. The coils stay off the macro, and the
capacitors are placed with it.

Ports
-----

The LNA is the subcircuit ``anslo`` in spice/anslo.spice, and the sequencer
is ``anslo_seq``, routed into build/flow/anslo_seq.spice by ``make flow``.
Wire en and clamp from the sequencer to the LNA.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - One supply for the LNA and the sequencer
   * - rf_inp, rf_inn
     - input
     - RF from the balun, through on-chip 5 pF coupling capacitors
   * - outp, outn
     - output
     - To the mixer gates, DC at vdd through the coils
   * - b3 to b0
     - input, static
     - Well code, b3 the most significant bit, default 8
   * - clk
     - sequencer input
     - 32 MHz clock, which keeps running in sleep
   * - rst_n
     - sequencer input
     - Reset, low clears the sequencer
   * - pd
     - sequencer input
     - Power-down request, high sleeps
   * - en, clamp
     - sequencer output, LNA input
     - Bias enable (high runs) and clamp of the tail gates and the well
       (high holds them at vss)
   * - ready
     - sequencer output
     - High once the supply current has settled

You place the macro in an xschem schematic with xschem/anslo.sym and
xschem/anslo_seq.sym, whose pins follow the subcircuits' port order. Start
xschem with ``xschem --rcfile xschem/xschemrc``, or add the xschem folder to
your own symbol path. The symbols netlist only the calls, so include
spice/lna_*.spice, spice/anslo.spice, build/flow/anslo_seq.spice and the
kit's models and cell netlists in a code block. tests/cases/anslo_wake.sch
shows the two wired together.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Source
     - 200 ohm differential, 100 ohm a side
   * - Load
     - One passive mixer switch gate a side, about 200 fF (bench/mixer_load.spice).
       The tank is tuned for this gate, and the rows are signed off with it.
       A gate a fifth larger fails the 9 dB gain row at the slow corners.
   * - Clock
     - 32 MHz, 31.25 ns period

Sign-off covers five corners. tt is typical process at 1.8 V and 27 C.
ss_cold and ss_hot are slow transistors with high resistors and capacitors
at 1.62 V, at -40 and 85 C. ff_cold and ff_hot are fast transistors with
low resistors and capacitors at 1.98 V, at -40 and 85 C.

Power-up and wake
-----------------

The sequencer's flops have no power-on reset. Hold rst_n low, or pd high,
while the supply comes up, so that the sequencer starts in its sleep state
with en low, clamp high and ready low.

While pd is high the sequencer gates its own clock at its input, so only its
clock gate sees clk. The bias holds gin and gcas at vss, and clamp holds the
tail gates and the well. When pd falls, the sequencer runs the steps below,
counted in clock periods. Raising pd or dropping rst_n at any time returns
every output to sleep at once, and the next wake starts from the first step.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - When
   * - en rises, the bias starts
     - Second rising clock edge after pd falls
   * - clamp falls, the tails and the well are released
     - 8 periods after en
   * - ready rises
     - 24 periods after en

The figures table below gives the time from pd falling to the settled
supply current and to READY, at every corner.

.. image:: wake.png
   :alt: Supply current, pd, en, clamp and READY during a wake at tt

Well code
---------

The code picks one of 16 taps of a string fed from a replica of the input
nodes, so the well sits at code / 15 of the input node voltage. Every RF row
holds at codes 0, 8 and 15. The code was meant to trim IIP3 through the body
effect of the input pair, but the transistor two-tone of ``make iip3-codes``
moves by under 0.6 dB over the codes at tt, falling as the well rises, and the
model falls as slowly at every corner, so leave the code at 8. Higher codes
draw more current in sleep than code 8. At the fast
corners single codes of the model stand off their neighbours, because the
kit's device models kink inside the two-tone's swing there. The table gives
the well and the model's IIP3 at tt, from doc/iip3_model.txt (``make
iip3-model``), which holds every corner. It and the transistor records below
were run on the shipped circuit, with every drawn cell extracted with its
resistance.

.. include:: trim.rst

Performance
-----------

The table comes from ``signoff run`` of every configuration in signoff/, as
``make test`` runs them. Every row of the specification is judged on the
whole LNA with lna_core, lna_bias and lna_well extracted from their layouts
with their resistance and the other blocks as transistors, at the five
corners, at well codes 0, 8 and 15 where the row
names them, and over 10 fixed-seed mismatch samples at every corner on the
mismatch rows. A row that names no code is at the default code 8. Typical is
tt at code 8. The IIP3 rows come from the model, which each run fits to block
simulations of the extracted cells at the same corner. The sequencer's rows
come from Icarus and from the routed design.

.. include:: figures.rst

.. image:: gain_s11.png
   :alt: Gain and differential S11 against frequency at the five corners

.. image:: noise_figure.png
   :alt: Noise figure against frequency at the five corners

.. image:: iip3.png
   :alt: IIP3 against well code, model at every corner and transistors at tt

Strong inputs
-------------

The LNA has one gain mode. At -10 dBm available, the largest input that a
Bluetooth LE receiver must take, it sits near or past its input 1 dB
compression point, and its outputs swing up to 0.8 V over vdd. The table
gives, at code 8, the input 1 dB compression point, the largest input at
which every core device stays within 1.98 V, and at -10 dBm the largest
device voltage and the mixer gates' peak against vss. The cascode's drain to
source sets the safe input at every corner, and it is -9.3 dBm at ff_cold, so
every core device stays within 1.98 V at -10 dBm. Your mixer's switches must
take the gate peak against their own channel voltage. The table comes from
``make swing`` on the circuit before the pair and the cascodes were redrawn
with 4 um fingers, and it was not run again after that change.

.. include:: swing.rst

IIP3 from the model and from the transistors
--------------------------------------------

The model takes its cubic from a DC sweep of the extracted core, with the
bias and the well held at the voltages of the whole extracted LNA, driven from
a floating differential source EMF through 100 ohm a side, so the input
nodes' common mode is free, with each tail gate following the share of the
opposite input that its coupling capacitor passes at 2.44 GHz. A transistor
two-tone of the whole LNA at tt (``make two-tone-extracted``, recorded in
doc/iip3_extracted.txt) reads lower than the model, as the table shows. A
DC sweep sees neither the curvature of the device and junction capacitances
on the input and drain nodes nor the impedance of the input nodes' common
mode at the 40 MHz tone spacing and at twice the carrier, where the input
pair's second-order current flows and mixes again in the pair. The
difference has not been split between these causes. Both figures stay more
than 11 dB over the -10 dBm limit at tt.

.. include:: iip3_compare.rst

Every IIP3 figure above, of the rows, of the model and of the transistor
records, is taken with the static gate load of bench/mixer_load.spice, one
switch gate a side with its channel at vss. A passive mixer switches its
gates' channel charge with the LO, and that load moves the LNA's third-order
product. bench/twotone_mixer.spice drives four nfet_01v8 switches of 66 um
by 0.15 um, their gates on the outputs and the LO of 0.5 V with 0.4 V peak
on their drains, into an IF load of 1 kohm and 10 pF a side, and ``make
mixer`` records the transistor two-tone at code 8 with both loads in
doc/iip3_mixer.txt.

.. literalinclude:: iip3_mixer.txt
   :language: none

Simulating the macro
--------------------

You simulate the macro in ngspice from the kit's combined library, with the
settings below in a .spiceinit beside your deck. Without
``set ngbehavior=hsa`` the kit's models read differently, and the LNA draws
about a fifth more current than sign-off shows. doc/example holds the deck
and the .spiceinit, and tests/test_example.py runs them and checks that the
supply current lies within 2% of the ac bench's at tt.

.. literalinclude:: example/.spiceinit

.. literalinclude:: example/anslo_example.spice
   :language: none

The transistor instance takes the schematics of the blocks, which carry no
gate resistance, since the kit's device models have none. Sign-off extracts
the drawn cells with their resistance, which adds the finger poly and the
wiring, so the example's noise figure reads under the sign-off figure.

The model instance takes a card from model/cards.spice, which holds one
card a corner at well code 8 (anslo_tt, anslo_ss_cold, anslo_ss_hot,
anslo_ff_cold, anslo_ff_hot). ``make model-cards`` regenerates the file from
the sign-off model bench at every corner. Compile the model with ``make
model``, which writes build/model/anslo_lna.osdi, and load it with
``pre_osdi``.

Behavioural model
-----------------

model/anslo_lna.va models the LNA for OpenVAF and ngspice, with the ports of
``anslo`` less the clamp and the code pins (rf_inp rf_inn outp outn en vdd
vss). It holds no discrete-time function. Each side's
input is a conductance and a capacitance to vss. The differential output
current is a fifth-order polynomial of the input pair's differential swing,
which is a fixed share of the swing at the pins, and each output feeds a
parallel R, L and C to vdd with a white noise current. en drives a
first-order lag that scales the bias and the signal current.

The last column gives the card anslo_tt of model/cards.spice, which the
sign-off model bench fitted at tt and code 8.

.. list-table::
   :header-rows: 1
   :widths: 18 50 12 20

   * - Parameter
     - Meaning
     - Unit
     - tt, code 8
   * - gin, cin
     - Input conductance and capacitance of each side at 2.44 GHz
     - S, F
     - 9.51 mS, 360.7 fF
   * - node_gain
     - Input pair's differential swing over the swing at the pins
     -
     - 0.961
   * - gm1, gm3, gm5
     - Odd coefficients of the differential output current in the pair's
       swing (gm2 and gm4 come out near zero)
     - A/V, A/V^3, A/V^5
     - 14.10 mS, -33.0 mA/V^3, -0.394 A/V^5
   * - ibias
     - Bias current of each output
     - A
     - 1.065 mA
   * - rtank, ltank, ctank
     - Tank of each side, from the output impedance across 2.30 to 2.60 GHz
     - ohm, H, F
     - 737.6 ohm, 6.190 nH, 483.6 fF
   * - noise_density
     - Noise current density of each output
     - A^2/Hz
     - 1.53e-22
   * - isupply, isleep
     - Supply current of the LNA awake and asleep, without the sequencer
     - A
     - 2.493 mA, 0.37 nA
   * - tau
     - Wake lag, set so that the model settles to 5% when the transistors do
     - s
     - 150.4 ns

``signoff sim signoff/anslo.toml model --corner C`` fits every parameter at
corner C and writes one card for each code into cards.spice in its run
folder. The model's gain at 2.44 GHz comes from the DC sweep's linear term
with the separately simulated input and tank, and the whole LNA's gain
serves only to check it, in row model_gain.

Limitations
-----------

The body-bias trim does not cancel the cubic, as the well code section
says. The noise figure at tt misses the 4.5 dB stretch row. At the crossing
of slow transistors, 1.62 V, 85 C and low resistors, the gcas feed sits in
triode and the input pair and its replica under 50 mV from it, and NF there
reads 5.96 dB against the 5.9 dB aim. signoff/pending lists each of these
with its figure.
