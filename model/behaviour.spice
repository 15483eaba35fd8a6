ANSLO model behaviour

.include $SIGNOFF_HEADER
.include $ROOT/bench/mixer_load.spice
.include $SIGNOFF_DIR/cards.spice

* Select the Sparse solver
* ngspice 45 refuses .noise under KLU
.options klu=0

* Supplies, one for each copy of the model
vdd vdd 0 {vdd}
vwake supply_wake 0 {vdd}
ven en 0 {vdd}

* Balun as a 2 x 100 ohm source with noiseless resistors
vsource source 0 dc 0 ac 1
esp sp 0 source 0 0.5
esn sn 0 source 0 -0.5
rsp sp rf_inp 100 noisy=0
rsn sn rf_inn 100 noisy=0

* Model at the default code and its mixer gates
nlna rf_inp rf_inn outp outn en vdd 0 anslo_code8
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

* Second copy for the wake, en rising at 100 ns with a 100 ps edge
ven_wake en_wake 0 pwl(0 0 100n 0 100.1n {vdd})
rwake_p wake_inp 0 100
rwake_n wake_inn 0 100
nwake wake_inp wake_inn wake_outp wake_outn en_wake supply_wake 0 anslo_code8
xwake_mixp wake_outp 0 mixer_load
xwake_mixn wake_outn 0 mixer_load

.control
pre_osdi anslo_lna.osdi
set num_threads=1

* Gain and noise at band centre
ac lin 1 2.44e9 2.44e9
let gain = db(v(outp) - v(outn))
noise v(outp,outn) vsource lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum^2
echo "gain_db = $&ac1.gain" > behaviour.txt
echo "input_noise_v2_per_hz = $&density" >> behaviour.txt

* Wake of the second copy
tran 0.5n 2u
let supply = -i(vwake)
set wr_singlescale
set wr_vecnames
wrdata behaviour_wake.txt supply v(en_wake)
echo "behaviour: wrote behaviour.txt and behaviour_wake.txt"
.endc
.end
