# ANSLO

ANSLO is a sleepable 2.4 GHz low-noise amplifier hard macro for the radio of a
wireless sensor chip, on SKY130. It is a differential common-gate LNA whose
cross-coupled tails cancel part of the input conductance, so the input pair can
carry more than the 10 mS a side that the 200 ohm match allows and the gain
rises above the matched limit. The input pair sits in an isolated p-well whose
voltage, set by a four-bit trim, biases the body so that the third-order terms
of gm and gmb cancel. Between packets the LNA sleeps under a microamp, and a
small sequencer clocked at 32 MHz wakes it in under a microsecond.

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

| Cell | File | Contents |
| --- | --- | --- |
| lna_core | spice/lna_core.spice | Input pair M1, M3 in the isolated p-well, tails Mf1, Mf2, cascodes M2, M4, clamps, well junction |
| lna_input | spice/lna_input.spice | Coupling capacitors, cross-coupling capacitors, tail gate resistors, bypass capacitors |
| lna_load | spice/lna_load.spice | Lumped 6 nH coils of Q 8 and the tank capacitors |
| lna_bias | spice/lna_bias.spice | Constant-gm beta multiplier, start-up, power-down clamps, core replica and servo |
| lna_well | spice/lna_well.spice | 16-tap res_high_po string fed from the bias replica, binary tap tree |
| anslo_seq | rtl/anslo_seq.sv | Wake-up sequencer with its own clock gate |
| anslo | spice/anslo.spice | Top level, which connects the blocks and carries estimated wire loads |

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_inp, rf_inn | input | RF from the 200 ohm balun through on-chip coupling capacitors |
| outp, outn | output | To the mixer gates, about 200 fF each, DC at vdd |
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

The well code selects one of 16 taps of a string that is fed from the bias
replica of the input source node. Code 0 ties the well to vss and code 15
puts it at the source node voltage, near 0.4 V.

## Results

All figures below come from `signoff run signoff/anslo.toml` on the
schematic netlists, before the core was drawn, over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) and 10 fixed-seed mismatch samples at tt.
Worst is the worst corner or sample, and typical is tt. signoff/anslo.toml now
simulates the extracted core, and the whole run has not been repeated on it.

| Figure | Limit | Typical | Worst | Worst at |
| --- | --- | --- | --- | --- |
| Voltage gain, 2.40 to 2.48 GHz | at least 9 dB | 12.85 dB | 10.88 dB | ff_hot |
| Voltage gain, mismatch samples | at least 9 dB | | 12.70 dB | tt sample 5 |
| Noise figure at 2.44 GHz | at most 6 dB | 4.87 dB | 5.66 dB | ss_hot |
| Differential S11 | at most -8 dB | -9.85 dB | -8.20 dB | ss_cold |
| Differential-mode K, 0.1 to 20 GHz | above 1 | 8.47 | 3.84 | ff_cold |
| Common-mode input conductance | above 0 mS | 1.01 mS | 0.71 mS | ff_hot |
| Power-down current | at most 1 uA | 0.006 uA | 0.051 uA | ff_hot |
| Supply current settled after pd falls | at most 1 us | 0.52 us | 0.58 us | ss_cold |
| READY after pd falls | at most 1 us | 0.81 us | 0.81 us | every corner |
| READY after the current settles | at least 0 us | 0.30 us | 0.23 us | ss_cold |
| Supply current after wake | at least 1 mA | 2.36 mA | 1.37 mA | ss_cold |
| Supply power | at most 8 mW | 4.24 mW | | |
| Well at code 15 | 0.36 to 0.45 V | 0.393 V | 0.378 V | ss_cold |
| IIP3, default code | at least -10 dBm | not built | | |
| Model gain against transistors | within 1 dB | not built | | |

The noise figure misses the 4.5 dB stretch row at typical. The sequencer's
self-checking bench and its reset test pass with no failure and no unknown
output. The model and the sequencer's flow are not built yet, and
signoff/pending lists them with every other open item.

## Layout

`make layout`, which `make` runs too, draws lna_core in Magic with the kit's
device generators and writes build/layout/lna_core.gds. The sizes sit in a
table at the top of layout/lna_core.tcl, and placement and routing follow from
them, so you change a finger count, width or length there and rebuild. The
script prints the isolated p-well's area and perimeter, which the well junction
`dwell` in spice/anslo.spice takes, since Magic extracts no device for it.
`make plot` redraws doc/lna_core.png.

![lna_core](doc/lna_core.png)

| Row, from the bottom | Units from the left | Fingers a unit | Tap ring |
| --- | --- | --- | --- |
| Clamps | xcgtp, xcwell, xcgtn | 1 | vss |
| Tails | dummy, Mf1, Mf2, Mf2, Mf1, dummy | 5, dummies 2 | vss |
| Input pair | well dummy, M1, M3, M3, M1, M3, M1, M1, M3, replica | 4 | well, inside an n-well ring on vdd over the deep n-well |
| Cascodes | dummy, M2, M4, M4, M2, dummy | 4, dummies 2 | vss |

Every gate finger is contacted at both ends. Each gate's top and bottom buses
meet in metal 3 beside its row, except gtp's, which meet on the riser from its
clamp, so that the gtp and gtn buses come out about as long as each other. The
columns on inp and inn keep metal 1 over their whole height, since li alone
would put some 5 ohm in series with each input. Every other column stays in li
and takes metal 1 only where it meets its own metal 2 track, so no drain faces
the source beside it in metal 1. The tracks are spread over the finger width.
The pair's drains rise in metal 3 to the cascode sources, the inputs of the
pair and of the tails meet outside the n-well ring, and metal 4 spines join the
vss rings. Taps stand between all units.

`signoff run signoff/anslo_core.toml` checks the layout and simulates the whole
LNA with the core extracted, capacitance only, and the other blocks as
transistors.

| Figure | Value |
| --- | --- |
| DRC, the kit's KLayout deck and Magic's full rules | no error |
| LVS against spice/lna_core.spice | match |
| Cell | 43.41 x 39.60 um, 1719.0 um2 |
| Isolated p-well | 35.41 x 10.70 um, 378.89 um2, perimeter 92.22 um |
| Extracted wiring capacitance | 264.8 fF |
| Gain, 2.40 to 2.48 GHz, at least 9 dB | 14.04 dB at tt, 12.07 dB worst at ss_cold |

The wiring capacitance that costs the most noise figure sits between each
pair device's drain and source, mostly in the li columns themselves. The input
tracks cross each other's full-height columns, which gives most of inn to inp.

| Net pair | Extracted |
| --- | --- |
| d1p to inp, d1n to inn | 9.1 fF, 9.3 fF |
| d1p to outp, d1n to outn | 3.4 fF, 3.3 fF |
| d1n to d1p, inn to inp, gtn to gtp | 1.6 fF, 3.2 fF, 1.5 fF |
| gtp to vss, gtn to vss | 5.6 fF, 6.0 fF |

The planted fault tests/faults/well_stack_open.patch leaves the well's via
stack without its li contact, and LVS catches it.

## Set-up

The project needs the machine's EDA tools (ngspice, Icarus Verilog, Yosys,
Magic, and KLayout's Python module in $PYTHON_EXE for the plot) with
the SKY130 kit under PDK_ROOT, and the sign-off command `signoff`. Only a run
whose last line is SIGNOFF PASS is signed off. You set up a clone with these two
commands:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the sequencer for co-simulation and its synthesised netlist of
kit cells, and draws the core's layout in Magic. `make sim` runs every bench of the whole LNA at the typical corner
and prints its figures. `make test` runs the measurement tests with pytest,
then `signoff run` on every configuration in signoff/, and prints
signoff/pending, the list of figures and parts that are not met or not built
yet.
