* Wake-up test circuit

* Every block is included, so that a configuration which lists only some of them
* still simulates the others as transistors
.include ../spice/lna_core.spice
.include ../spice/lna_input.spice
.include ../spice/lna_load.spice
.include ../spice/lna_bias.spice
.include ../spice/lna_well.spice
.include ../spice/anslo.spice
.include mixer_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply and static controls
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}

* Well code, default 8
.param code = 8
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Clock at 32 MHz with 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)

* Sequencer co-simulated in Icarus
* Every bridge and model delay is set, because XSPICE takes 1 ns where none is given.
* The model delay stands for the kit flop's clock-to-output time.
ain [clk rst_n pd] [clk_logic rst_logic pd_logic] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [clk_logic rst_logic pd_logic] [en_logic clamp_logic ready_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/anslo_seq.vvp"] delay=300p
aout [en_logic clamp_logic ready_logic] [en_drive clamp_drive ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Output drivers on vdd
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
