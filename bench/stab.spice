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
* The sp analysis takes each port's reference resistance out of Y again. 1 mOhm keeps
* the port near a short at DC as well, though no DC flows in any port here.
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 1m
vport2 rf_inn 0 dc 0 ac 1 portnum 2 z0 1m
vport3 drive3 0 dc 0 ac 1 portnum 3 z0 1m
cport3 drive3 outp 1u
vport4 drive4 0 dc 0 ac 1 portnum 4 z0 1m
cport4 drive4 outn 1u

* LNA and mixer gates
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load

* Select KLU, and keep the operating point that sp solves
.options klu keepopinfo

.control
* Drive the four ports in turn at each frequency on one operating point
* sp steps by a fixed ratio and stops short of a stop frequency off its grid. With 14 points
* an octave it ends at 19.9986 GHz, within the 0.1% that measure/stab.py allows.
sp oct 14 1e8 2e10
set admittance = $curplot

* Read the supply current from the operating point
setplot previous
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Name the admittances as measure/stab.py reads them
* yIJ is the current into port I with port J driven at 1 V and the others shorted
setplot $admittance
let y11 = y_1_1
let y21 = y_2_1
let y31 = y_3_1
let y41 = y_4_1
let y12 = y_1_2
let y22 = y_2_2
let y32 = y_3_2
let y42 = y_4_2
let y13 = y_1_3
let y23 = y_2_3
let y33 = y_3_3
let y43 = y_4_3
let y14 = y_1_4
let y24 = y_2_4
let y34 = y_3_4
let y44 = y_4_4

* Write the admittances for measure/stab.py
set wr_singlescale
set wr_vecnames
wrdata stab.txt y11 y21 y31 y41 y12 y22 y32 y42 y13 y23 y33 y43 y14 y24 y34 y44
.endc
.end
