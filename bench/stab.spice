ANSLO four-port admittance

.include ../spice/anslo.spice
.include mixer_load.spice

* Supply and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0

* Well code, default 8
.param code = 8
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Port sources 1 to 4 on rf_inp, rf_inn, outp and outn
* The inputs sit at 0 V as behind the balun. The outputs are driven through 1 uF,
* so the coils keep their DC and the port stays a short from 100 MHz up.
vport1 rf_inp 0 dc 0 ac 0
vport2 rf_inn 0 dc 0 ac 0
vport3 drive3 0 dc 0 ac 0
cport3 drive3 outp 1u
vport4 drive4 0 dc 0 ac 0
cport4 drive4 outn 1u

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

.control
op
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Drive port 1
alter @vport1[acmag] = 1
ac dec 50 1e8 2e10
set run1 = $curplot
let y11 = -i(vport1)
let y21 = -i(vport2)
let y31 = -i(vport3)
let y41 = -i(vport4)

* Drive port 2
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 50 1e8 2e10
set run2 = $curplot
let y12 = -i(vport1)
let y22 = -i(vport2)
let y32 = -i(vport3)
let y42 = -i(vport4)

* Drive port 3
alter @vport2[acmag] = 0
alter @vport3[acmag] = 1
ac dec 50 1e8 2e10
set run3 = $curplot
let y13 = -i(vport1)
let y23 = -i(vport2)
let y33 = -i(vport3)
let y43 = -i(vport4)

* Drive port 4
alter @vport3[acmag] = 0
alter @vport4[acmag] = 1
ac dec 50 1e8 2e10
set run4 = $curplot
let y14 = -i(vport1)
let y24 = -i(vport2)
let y34 = -i(vport3)
let y44 = -i(vport4)

* Gather the four columns in the last run
let y11 = {$run1}.y11
let y21 = {$run1}.y21
let y31 = {$run1}.y31
let y41 = {$run1}.y41
let y12 = {$run2}.y12
let y22 = {$run2}.y22
let y32 = {$run2}.y32
let y42 = {$run2}.y42
let y13 = {$run3}.y13
let y23 = {$run3}.y23
let y33 = {$run3}.y33
let y43 = {$run3}.y43

* Write the admittances for measure/stab.py
* yIJ is the current into port I with port J driven at 1 V and the others shorted
set wr_singlescale
set wr_vecnames
wrdata stab.txt y11 y21 y31 y41 y12 y22 y32 y42 y13 y23 y33 y43 y14 y24 y34 y44
.endc
.end
