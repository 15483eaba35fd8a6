ANSLO wake with pd toggled

.include wake_circuit.spice

* Power-down request
* pd falls 1 ns after the rising clock edge at 500 ns, then rises for 20 ns at 900 ns, after clamp has fallen
vpd pd 0 pwl(0 {vdd} 501n {vdd} 501.1n 0 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0)

.control
tran 0.5n 3.501u
let ready_share = v(ready) / v(vdd)
let pd_share = v(pd) / v(vdd)
let en_share = v(en) / v(vdd)
let clamp_share = v(clamp) / v(vdd)

* Time each step against the last pd fall
meas tran pd_last when pd_share=0.5 fall=last
meas tran en_rises when en_share=0.5 rise=last
meas tran clamp_falls when clamp_share=0.5 fall=last
meas tran ready_rises when ready_share=0.5 rise=1
let en_after_ns = (en_rises - pd_last) * 1e9
let clamp_after_ns = (clamp_falls - pd_last) * 1e9
let ready_after_ns = (ready_rises - pd_last) * 1e9
echo "en_after_ns = $&en_after_ns"
echo "clamp_after_ns = $&clamp_after_ns"
echo "ready_after_ns = $&ready_after_ns"
.endc
.end
