ANSLO model output tank

.include $ROOT/model/lna.spice

* Select KLU, four times faster than Sparse on the extracted cells' netlists
.options klu

* Balun at rest, 2 x 100 ohm
vsp sp 0 0
vsn sn 0 0
rsp sp rf_inp 100
rsn sn rf_inn 100

* Differential test current into the outputs, without the mixer gates
itest outn outp dc 0 ac 1

.control
set num_threads=1
op
let idd = -i(vdd)
echo "tank: supply current $&idd A"
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Impedance of one side across the band and around it
ac lin 31 2.30e9 2.60e9
let side = (v(outp) - v(outn)) / 2
let resistance = real(side)
let reactance = imag(side)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tank.txt resistance reactance
echo "tank: wrote tank.txt"
.endc
.end
