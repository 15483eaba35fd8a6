# ANSLO

ANSLO is a sleepable 2.4 GHz low-noise amplifier hard macro for the radio of a
wireless sensor chip, on SKY130. It is a differential common-gate LNA whose
cross-coupled tails cancel part of the input conductance, so the input pair can
carry more than the 10 mS a side that the 200 ohm match allows and the gain
rises above the matched limit. The input pair sits in an isolated p-well whose
voltage is set by a four-bit code. The well was meant to bias the body so that
the third-order terms of gm and gmb cancel, but the code moves IIP3 by under
0.4 dB at typical, and no code cancels the cubic (see Results). Between
packets the LNA sleeps under a microamp, and a small sequencer clocked at
32 MHz wakes it in under a microsecond. doc/datasheet.rst is the user's guide
to the macro.

```
 rf_inp --Cin--+-- inp --[M1]--[M2]-- outp --+-- 6 nH coil -- vdd
               |          |                  +-- Ctank -- vss, mixer gate
               |       [Mf1] gate <--Cc-- inn
 rf_inn --Cin--+-- inn --[M3]--[M4]-- outn   (mirror image)
                          |
                       [Mf2] gate <--Cc-- inp

 lna_bias (constant-gm) --> gin, gcas, gtail, replica
 lna_well (string, tap tree) <-- replica, b3..b0 --> well
 anslo_seq (clk, rst_n, pd) --> en, clamp, ready
```

## Blocks

| Cell | File | Contents | Drawn |
| --- | --- | --- | --- |
| lna_core | spice/lna_core.spice | Input pair M1, M3 and their replica in the isolated p-well, tails Mf1, Mf2, cascodes M2, M4, clamps | layout/lna_core.tcl |
| lna_input | spice/lna_input.spice | Coupling capacitors, cross-coupling capacitors, tail gate resistors, bypass capacitors, well filter | with the macro |
| lna_load | spice/lna_load.spice | Lumped 6 nH coils of Q 8 and the tank capacitors | coils off the macro |
| lna_bias | spice/lna_bias.spice | Constant-gm beta multiplier, start-up, power-down clamps, tail copy, servo and a copy of the well string that returns the string's current to the replica node | layout/lna_bias.tcl |
| lna_well | spice/lna_well.spice | 16-tap res_high_po string fed from the bias replica, binary tap tree | layout/lna_well.tcl |
| anslo_seq | rtl/anslo_seq.sv | Wake-up sequencer with its own clock gate | stock flow |
| anslo | spice/anslo.spice | Top level, which connects the blocks and carries the well junction and the routes between blocks | |

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_inp, rf_inn | input | RF from the 200 ohm balun through on-chip coupling capacitors |
| outp, outn | output | To the mixer gates of bench/mixer_load.spice, about 200 fF each, for which the tank is tuned. DC at vdd. |
| en | input | Bias enable from the sequencer, high to run |
| clamp | input | Holds the tail gates and the well at vss while high |
| b3 to b0 | input | Static well code, default 8 |
| clk, rst_n, pd | sequencer input | 32 MHz clock, reset, power-down request (high sleeps) |
| ready | sequencer output | High once the LNA has settled |

## Operation

While pd is high the sequencer holds en low, clamp high and ready low, and gates
its own clock, so only its clock gate sees the 32 MHz clock. With en low the
bias holds gin and gcas at vss, and clamp holds the tail gates and the well.
When pd falls, the sequencer synchronises it in two cycles and raises en, which
starts the bias and lets it settle gin, gcas and gtail. It drops clamp 8 cycles
later, which releases the tails and the well, and raises ready 24 cycles after
en, once the supply current has settled. Raising pd or dropping rst_n
returns every output to the sleep state at once, and the next wake starts from
the first step.

The well code selects one of 16 taps of a string that is fed from the replica
of the input source node. Code 0 ties the well to vss and code 15 puts it at
the source node voltage, near 0.4 V. A 20 kohm filter into the well's 4 pF
bypass keeps the well under 0.45 V while the replica settles in a wake. The
string draws its current from the replica node, and the bias returns the same
current through a copy of the string held at the replica voltage, so the core
keeps its share of the replica current within 0.4% at every corner. The
replica of M1 sits in M1's well, so the input nodes stay within 4 mV of where
they sit at code 0 over the whole code range. At tt the transistor two-tone
of `make iip3-codes` falls from +1.33 dBm at code 0 to +0.77 dBm at code 15,
and every RF row holds at codes 0, 8 and 15, so you can leave the code at its
default of 8.

## Results

The table comes from the last `signoff run` of every configuration in
signoff/. signoff/anslo.toml simulates lna_core, lna_bias and lna_well
extracted from their layouts with their resistance, and the other blocks as
transistors. Each of signoff/anslo_core.toml, anslo_bias.toml and
anslo_well.toml extracts its own cell alone. The runs cover the five corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot), the well codes 0, 8 and 15 where the
row says so, and 10 fixed-seed mismatch samples at every corner on the two
mismatch rows. A row that names no code is at the default code 8. Typical is
tt at code 8. signoff/anslo_crossings.toml holds
nf, s11 and gain at codes 0, 8 and 15 with every drawn cell extracted at the
four process and passives crossings (ss_rc_low_cold, ss_rc_low_hot,
ff_rc_high_cold, ff_rc_high_hot), with rows of its own, since no locked
limits file bears its name, and a stretch row nf_aim of 5.9 dB. `python3
measure/datasheet_figures.py` writes the table here and into doc/figures.rst,
which doc/datasheet.rst includes, from those runs' values.csv files.

<!-- figures: written by measure/datasheet_figures.py -->
| Row | Min | Typ | Max | Unit | Limit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| gain_typical | 12.81 | 12.81 | 12.81 | dB | at least 9 | extracted cells |
| gain | 10.72 | 12.81 | 12.81 | dB | at least 9 | extracted cells |
| gain_mismatch | 10.53 |  | 12.95 | dB | at least 9 | extracted cells |
| nf | 3.99 | 4.95 | 5.92 | dB | at most 6 | extracted cells |
| s11 | -11.58 | -10.86 | -9.53 | dB | at most -8 | extracted cells |
| stability_k | 3.72 | 6.52 | 9.13 |  | at least 1 | extracted cells |
| stability_k_mismatch | 3.64 |  | 9.64 |  | at least 1 | extracted cells |
| stability_cm | 0.687 | 1.03 | 1.51 | mS | at least 0 | extracted cells |
| iip3 | -1.51 | 2.63 | 5.19 | dBm | at least -10 | model fitted to the extracted cells |
| pd_current | 0.00067 | 0.0014 | 0.0621 | uA | at most 1 | extracted cells, routed sequencer |
| wake_settle | 0.455 | 0.501 | 0.501 | us | at most 1 | extracted cells, sequencer RTL |
| wake_ready | 0.812 | 0.812 | 0.812 | us | at most 1 | extracted cells, sequencer RTL |
| startup | 1.64 | 2.73 | 4.61 | mA | at least 1 | extracted cells, sequencer RTL |
| power | 4.92 | 4.92 | 4.92 | mW | at most 8 | extracted cells, sequencer RTL |
| model_gain | 0.274 | 0.405 | 0.538 | dB | at most 1 | model fitted to the extracted cells |
| seq_bench | 0 | 0 | 0 |  | at most 0 | RTL and routed netlist |
| seq_reset | 0 | 0 | 0 |  | at most 0 | RTL |
| seq_slack_slow | 0.691 | 0.691 | 0.691 | ns | at least 0 | routed sequencer |
| seq_slack_fast | 0.206 | 0.206 | 0.206 | ns | at least 0 | routed sequencer |
| seq_violations | 0 | 0 | 0 |  | at most 0 | routed sequencer |
| nf_stretch | 4.95 | 4.95 | 4.95 | dB | at most 4.5 (stretch) | extracted cells |
| iip3_stretch | 2.72 | 2.72 | 2.72 | dBm | at least -5 (stretch) | model fitted to the extracted cells |
| wake_order | 0.311 | 0.311 | 0.357 | us | at least 0 | extracted cells, sequencer RTL |
| well_peak | 0.387 |  | 0.429 | V | at most 0.45 | extracted cells, sequencer RTL |
| well_zero | 0.0036 | 0.004 | 0.0065 | mV | at most 15 | extracted cells |
| well_top | 0.387 | 0.399 | 0.429 | V | at least 0.36 and at most 0.45 | extracted cells |
| well_monotonic | 25.50 | 26.33 | 28.29 | mV | at least 10 | extracted cells |
| well_track | 0.175 | 0.208 | 0.25 | mV | at most 3 | extracted cells |
| well_step | 26.00 | 26.83 | 28.85 | mV | at most 45 | extracted cells |
| stability_ports | 0.16 | 0.174 | 0.212 | mS | at least 0 | extracted cells |
| core_gain | 10.69 | 12.66 | 12.66 | dB | at least 9 | extracted core |
| bias_wake | 0.457 | 0.503 | 0.503 | us | at most 1 | extracted bias, sequencer RTL |
| well_range | 0.381 | 0.398 | 0.432 | V | at most 0.45 | extracted well |
| nf at the crossings | 4.14 |  | 5.96 | dB | at most 6 | extracted cells at the four process and passives crossings |
| nf_aim at the crossings | 4.14 |  | 5.96 | dB | at most 5.9 (stretch) | extracted cells at the four process and passives crossings |
| s11 at the crossings | -11.03 |  | -9.29 | dB | at most -8 | extracted cells at the four process and passives crossings |
| gain at the crossings | 9.92 |  | 11.24 | dB | at least 9 | extracted cells at the four process and passives crossings |
<!-- end of figures -->

The IIP3 rows come from the Verilog-A model, which bench model fits at each
corner to DC, ac, noise and transient runs of the extracted cells, and then
drives with two tones at 2.42 and 2.46 GHz of -30 dBm available each.
`make iip3-model` records the model's IIP3 against code at every corner in
doc/iip3_model.txt, and `make two-tone-extracted` records the transistor
two-tone at tt in doc/iip3_extracted.txt beside it, both on the shipped
circuit with every drawn cell extracted with its resistance. The datasheet
explains the difference. The well code does not trim IIP3, which signoff/pending
lists as body_bias_trim, and the noise figure misses the 4.5 dB stretch row
at typical.

`make plots` draws the datasheet's curves into doc/: gain and differential
S11 from 2.2 to 2.7 GHz and the noise figure over the same span at the five
corners and well code 8, IIP3 against code from the two records, and the
wake at tt. The benches bench/ac_plot.spice, bench/noise_plot.spice and
bench/wake_plot.spice include the circuits of the ac, noise and wake rows,
and doc/plot_datasheet.py runs them through `signoff sim
doc/anslo_datasheet.toml`, which includes signoff/anslo.toml, so the drawn
cells are extracted as in sign-off. Each plot names its run in its bottom
line. It stays out of CI. The plots in doc/ were drawn on an earlier circuit,
with lna_core alone extracted, as their bottom lines say, and were not drawn
again on the shipped circuit.

`make iip3-codes` runs the transistor two-tone at codes 0, 4, 8, 12 and 15
at tt and at codes 0, 8 and 15 at ss_cold and ff_hot, and `make crossings`
runs the benches at the crossings of supply, temperature and passives that
the corners leave out. On the shipped circuit every figure of `make
crossings` met its limit, and the design notes give the worst of each.

## Model

model/anslo_lna.va is a behavioural model of the LNA for OpenVAF, with input
admittance, a fifth-order transfer from the input swing to the output
current, a parallel tank on each output, output noise and a first-order wake
lag on en. `make` compiles it into build/model/anslo_lna.osdi. Bench model
(model/bench.py) runs at every corner on the core, the bias and the well
extracted with their resistance. A bias run of the whole LNA records the bias
and well voltages of each of the 16 codes. The core alone then takes each
code's input bias in a centre run, and one DC sweep runs through every code,
driven from a floating source EMF through 100 ohm a side with each tail gate
following the opposite input about that bias. Both hold the bias and the well
at the recorded voltages, since no DC current flows between them and the
core's signal path. The bench also makes ac runs of the input admittance, the
output tank and the whole LNA's gain, a noise run and a wake transient. model/fit.py fits the model's parameters from these runs,
and the bench runs the compiled model in ngspice for its gain, noise, wake
and a two-tone at every code. It prints gain_err_db against the transistors'
gain at 2.44 GHz, iip3_dbm at code 8 and iip3_best_dbm over the codes. It
fails when a run fails, when the well does not rise with the code, when a
third-order product sits less than 20 dB over the FFT floor, or when the
model's two-tone misses the intercept of its own polynomial.

The planted fault tests/faults/cascode_gate_on_gin.patch ties the n side's
cascode gate to gin on the top's core instance line. The transistors' gain
falls by about 0.6 dB, which every gain row still passes, while the model's
DC sweep builds its own core instance and does not see the slip, so row
model_gain catches it.

## Layout

`make layout`, which `make` runs too, draws lna_core, lna_bias and lna_well in
Magic with the kit's device generators, one script a cell in layout/, and
writes build/layout/CELL.gds. layout/procs.tcl holds the few procedures that
the scripts share, such as a device call and a via array whose size sets its
cut count. The sizes sit in a table at the top of each script, and placement
and routing follow from them, so you change a finger count, width or length
there and rebuild. The core's script prints the isolated p-well's area and
perimeter, which the well junction `dwell` in spice/anslo.spice takes, since
Magic extracts no device for it. `make plot` redraws doc/CELL.png.

Every drawn cell is signed off extracted with its resistance, in its own
configuration (signoff/anslo_core.toml, anslo_bias.toml and anslo_well.toml)
and in signoff/anslo.toml. Each wire that carries core current is sized
for 2.23 mA a side, the largest side current of any corner, code and
mismatch sample (ff_hot), with 10% margin under the kit's limits at 90 C,
and the design notes tabulate those paths against the limits.

| Figure | lna_core | lna_bias | lna_well |
| --- | --- | --- | --- |
| DRC, the kit's KLayout deck and Magic's full rules | no error | no error | no error |
| LVS against spice/CELL.spice | match | match | match |
| Cell | 45.93 x 37.60 um | 117.06 x 159.58 um | 40.50 x 35.80 um |
| Extracted wiring capacitance | 286.4 fF | 1574 fF | 155.3 fF |

The cell sizes are those that the layout scripts print, and the wiring
capacitance is the figure CELL.wiring_fF of the last `signoff run` of each
cell's own configuration.

### lna_core

![lna_core](doc/lna_core.png)

| Row, from the bottom | Units from the left | Fingers a unit | Tap ring |
| --- | --- | --- | --- |
| Clamps | xcgtp, xcwell, xcgtn | 1 | vss |
| Tails | dummy, then Mf1, Mf2, Mf2, Mf1 three times, dummy | 1, dummies 2 | vss |
| Input pair | well dummy, M1, M3, M3, M1, M3, M1, M1, M3, replica | 5 of 4 um | well, inside an n-well ring on vdd over the deep n-well |
| Cascodes | dummy, M2, M4, M4, M2, dummy | 5 of 4 um, dummies 2 | vss |

Every gate finger is contacted at both ends. The pair and the cascodes use
4 um fingers, since the extraction counts each finger's poly, and narrower
fingers lower it. The columns on inp and inn and the tails' source columns
keep metal 1 over their whole height. Every other column stays in li and takes
metal 1 only where it meets its own metal 2 track. The pair's drains rise in
metal 3 to the cascode sources on via2 arrays. Each input joins the pair and
the tails through two metal 3 links, one past the n-well ring and one through
the pair row beside the tails. The tail units stand 0.28 um apart with no tap
between them, so that each column carries one finger, and a via2 and via3
stack in each gap but the two that risers cross takes the tails' source track
up to a metal 4 strap that joins the vss spines and holds the vss port. The isolated p-well measures 39.25 x 9.70 um, 380.72 um2 with a
perimeter of 97.90 um.

The planted fault tests/faults/well_stack_open.patch leaves the well's via
stack without its li contact, and LVS catches it.

### lna_bias

![lna_bias](doc/lna_bias.png)

The bias is drawn in rows of unit cells, each row in its own tap ring, with
metal 2 tracks over the fingers and one metal 3 trunk a net in a central
channel. The beta multiplier pair is placed dummy, B B A B B, dummy. The 36
mirror units sit in four rows between dummies, the second pair mirroring the
first about the array's centre, so xpa, xpb, xpg and xpt share their
centroid. The servo pair is placed dummy, A B B A, dummy. The tail copy xntr
is drawn by the same generator call as a tail unit of lna_core, with the
tails' pads, cuts, tracks and source stack, so the mirror ratio holds
extracted. The copy of the well string, its matched pair, its mirror and its
start-up take five rows at the top of the left stack. The resistors are
snakes whose segments are sized to extract to the schematic's length.

### lna_well

![lna_well](doc/lna_well.png)

The 15 string segments and a dummy at each end stand in one row, the string
running out along the odd positions and back along the even ones, so a
gradient across the row moves the middle taps about half as far. Each first
switch of the tap tree sits under its own tap, and each later switch midway
between the two that drive it. A p-tap ring on vss encloses the string and
every NMOS, and the code inverters' PMOS sit in an n-well with its own n-tap
ring on vdd.

## Sequencer flow

`make flow`, which `make` runs too, places and routes anslo_seq with the stock
OpenROAD-flow-scripts flow in $FLOW_HOME on sky130hd, with a 32 MHz clock. The
flow reads rtl/anslo_seq.sv with SYNTHESIS defined, so the clock gate is the
kit's nor2b_1, dlrtp_1 and and2_1. flow/seq_flow.py empties build/flow, runs
the flow on two cores, checks and times the routed design, and only then
writes build/flow/anslo_seq.spice, the routed netlist of kit cells that
seq_bench simulates. It has every placed cell that holds devices, and one
capacitor to vss on each net with the wire capacitance that the flow
extracted. flow/extract_seq.py then extracts the routed GDS flat in Magic
into build/flow/anslo_seq_extracted.spice, whose 596 devices carry their
junction areas, since the kit's cell netlists give none, and the sleep bench
simulates that netlist. The script fails unless the devices match, model by
model and size by size, what the placed cells hold. The whole run takes about
a minute.

In sleep the clock keeps running at clk, so any buffer on clk ahead of the
gate would draw from vdd. The flow marks the clk net and the three gate cells
do not touch before the floorplan (flow/keep_gate.tcl), builds the clock tree
only on gated_clk, behind the gate's AND, and connects the gate cells'
supplies after the grid (flow/connect_gate.tcl), since the grid's global
connection skips cells marked do not touch.

| Check | Passes when |
| --- | --- |
| clk port net | It reaches only gate_set_cell/A (nor2b_1) and gate_and/A (and2_1) |
| Detailed routing | 5_route_drc.rpt lists no violation, and the router's last count agrees |
| Antennas | check_antennas finds no violating net on the routed wires |
| Slow corner, ss_n40C_1v60 | Worst setup or hold slack is not negative |
| Fast corner, ff_n40C_1v95 | Worst setup or hold slack is not negative |

Each corner is timed in its own OpenROAD session with only its Liberty file
loaded, with flow/anslo_seq.sdc and its 5% derates, propagated clocks and the
routed parasitics. A driver without parasitics passes only where it drives
nothing. pd and rst_n only clear the flops and the gate, and en, clamp and
ready drive the unclocked bias, so the SDC bounds those paths to 10 ns and
gives them no hold check. A missing report or a line that the script does not
understand stops it with an error.

Bench seq_flow runs `python3 flow/seq_flow.py report`, which repeats the checks
and timing on the built design and prints the three figures. Bench seq_bench
runs rtl/anslo_seq_tb.sv on the RTL and, with ROUTED defined, on the routed
6_final.v over the kit's cell models as zero-delay logic, and prints the sum
of both runs' failures. The slacks, the violations, the bench's failures
and the power-down current on the routed netlist are rows of the Results
table. Each run of the testbench makes 138 checks, and the log of seq_flow gives the
setup slack beside the hold slack that sets each corner's figure.

| Routed design | Value |
| --- | --- |
| Die | 34.57 x 34.57 um, 58% of the core used |
| Cells | 42 with devices, 89 fill and tap cells |

## Set-up

The project needs the machine's EDA tools (ngspice, Icarus Verilog, Yosys,
OpenROAD, KLayout, Magic, xschem, OpenVAF, and KLayout's Python module in $PYTHON_EXE for the
plot) with the SKY130 kit under PDK_ROOT, OpenROAD-flow-scripts under
FLOW_HOME, and the sign-off command `signoff`. Only a run
whose last line is SIGNOFF PASS is signed off. You set up a clone with these two
commands:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the sequencer for co-simulation, runs its stock flow and
extracts the routed sequencer, draws the drawn cells in Magic and compiles
the model with OpenVAF. `make sim` runs the six benches of the whole LNA at
the typical corner side by side, prints each bench's time as it ends, and then
prints their figures. `make test` runs the measurement tests with pytest, then
`signoff run` on every configuration in signoff/, printing the time of each,
and prints signoff/pending, the list of figures and parts that are not met or
not built yet.

These targets make records outside CI, each written into doc/ with the
command that made it:

| Target | Record |
| --- | --- |
| `make swing` | doc/swing.txt and doc/swing.rst, device voltages, input compression and the largest safe input at every corner |
| `make mixer` | doc/iip3_mixer.txt, the transistor two-tone at code 8 into a switching mixer at tt and ss_cold |
| `make model-cards` | model/cards.spice, one model card a corner at code 8 |
| `make iip3-model`, `make two-tone-extracted`, `make iip3-codes` | IIP3 of the model and of the transistors against code |
| `make crossings` | build/crossings/table.txt, every bench at the crossings |

Set `JOBS` on the make line to choose how many simulations a record runs at
once, for example `make iip3-codes JOBS=8`.

## Schematic symbols

You place the macro in an xschem schematic with two symbols, one for each
subcircuit. Start xschem with `xschem --rcfile xschem/xschemrc`, which puts the
project's xschem folder and xschem's own devices library on the symbol path,
or add the xschem folder to XSCHEM_LIBRARY_PATH in your own xschemrc.

| Symbol | Subcircuit | Pins, in port order | Netlists to include |
| --- | --- | --- | --- |
| xschem/anslo.sym | anslo | rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd vss | spice/lna_*.spice and spice/anslo.spice |
| xschem/anslo_seq.sym | anslo_seq | clk rst_n pd en clamp ready vdd vss | build/flow/anslo_seq.spice and the kit's sky130_fd_sc_hd netlist |

The netlister writes only the call, such as `xlna rf_inp ... vdd vss anslo`,
and no definition, so you include the netlists above and the kit's models in a
code block of your schematic. Wire en and clamp from the sequencer to the LNA
as tests/cases/anslo_wake.sch does. `make pytest` netlists that schematic with
xschem in batch mode and checks each call against the .subckt lines.

## Crossings

Beside tt, the five corners pair slow transistors with low supply and high
resistors and capacitors, and fast ones with the opposite. `make crossings`
runs ac, noise and stab at well codes 0, 8 and 15, and well, sleep and wake,
once at each crossing that the corners leave out. It runs two `signoff sim` at
a time, or as many as `JOBS` gives (`make crossings JOBS=6`), and stays out
of CI.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold vdd=1.98 | ss | 1.98 V | -40 C | high |
| ff_hot vdd=1.62 | ff | 1.62 V | 85 C | low |
| tt temp=-40 | tt | 1.8 V | -40 C | typical |
| tt temp=85 | tt | 1.8 V | 85 C | typical |
| ss_rc_low_cold | ss | 1.62 V | -40 C | low |
| ss_rc_low_hot | ss | 1.62 V | 85 C | low |
| ff_rc_high_cold | ff | 1.98 V | -40 C | high |
| ff_rc_high_hot | ff | 1.98 V | 85 C | high |

The first four run a named corner of signoff/anslo.toml with its supply or
temperature changed by a second `--at`, since commas in one `--at` make a
sweep. The last four mix the process with the other passives' corner, which
the locked corners can't, so they are corners of crossings/anslo_crossings.toml,
which includes signoff/anslo.toml and adds only them.

The script writes build/crossings/table.txt with every printed figure, the
netlists that each bench simulated, a star on each figure outside its limit and
a question mark where signoff did not judge the row. It takes every verdict
from signoff's own row lines and judges no figure itself. A run that prints no figure, crashes or times out is listed as failed,
and `make crossings` then exits non-zero. Each run's log is in
build/crossings/logs.
