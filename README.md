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
schematic netlists, over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) and 10 fixed-seed mismatch samples at tt. Worst is the worst corner or
sample, and typical is tt. No layout is extracted yet.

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
output. The model, the sequencer's flow and the drawn core are not built yet,
and signoff/pending lists them with every other open item.

## Set-up

The project needs the machine's EDA tools (ngspice, Icarus Verilog, Yosys) with
the SKY130 kit under PDK_ROOT, and the sign-off command `signoff`. Only a run
whose last line is SIGNOFF PASS is signed off. You set up a clone with these two
commands:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the sequencer for co-simulation and its synthesised netlist of
kit cells. `make sim` runs every bench of the whole LNA at the typical corner
and prints its figures. `make test` runs the measurement tests with pytest,
then `signoff run` on every configuration in signoff/, and prints
signoff/pending, the list of figures and parts that are not met or not built
yet.

## Crossings

Beside tt, the five corners pair slow transistors with low supply and high
resistors and capacitors, and fast ones with the opposite. `make crossings`
runs ac, noise and stab at well codes 0, 8 and 15, and well, sleep and wake,
once at each crossing that the corners leave out. It runs two `signoff sim` at
a time, stays out of CI, and takes about five minutes.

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
a question mark where signoff did not judge the row. It takes the verdict from
signoff's own row lines, and judges a figure itself only where no row line was
printed. A run that prints no figure, crashes or times out is listed as failed,
and `make crossings` then exits non-zero. Each run's log is in
build/crossings/logs.
