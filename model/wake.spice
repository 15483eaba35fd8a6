ANSLO model wake lag

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/anslo.spice
.include $ROOT/bench/mixer_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu

* Supply
vdd vdd 0 {vdd}

* Well code, default 8
.param code = 8
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Wake steps as the sequencer makes them
* en rises at 100 ns and clamp falls 8 clock periods of 31.25 ns later, each through the
* sequencer's output buffer.
ven en_drive 0 pwl(0 0 100n 0 100.1n {vdd})
vclamp clamp_drive 0 pwl(0 {vdd} 350n {vdd} 350.1n 0)
xbufen en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufclamp clamp_drive 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Balun as a 2 x 100 ohm source
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
set num_threads=1

* Run to 1.2 us at a 2 ns step limit
* The supply current settles near 0.53 us, and its mean over the last tenth of this run comes
* within 0.03% of the mean over 1.8 to 2 us.
tran 2n 1.2u
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt supply v(en)
echo "wake: wrote wake.txt"
.endc
.end
