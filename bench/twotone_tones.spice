* Two-tone source and record

* Tolerances that leave the internal step at tstep all through the record
* A tighter reltol (1e-5) cuts the step at the peaks of the two-tone envelope, and the resampling
* then puts spurs near -113 dBV on the odd bins, which hold the IM3 products. With these, the floor
* next to the tones is near -138 dBV, against IM3 products near -75 dBV at code 8 and tt. KLU
* solves the extracted cells' netlists about four times faster than Sparse.
.options reltol=1e-4 abstol=1e-12 vntol=1e-7 method=trap klu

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

* Two tones, each pin_dbm available from the 200 ohm differential source
* Both tones and both IM3 products are whole multiples of 20 MHz, so a 50 ns record holds a
* whole number of periods of each. The differential EMF of each tone is sqrt(8 * 200 ohm * P)
* peak, split in antiphase between the two sides: 40 mV, or 20 mV a side, at -30 dBm.
.param f1 = 2.42e9
.param f2 = 2.46e9
.param pin_dbm = -30
.param emf = {sqrt(8*200*1e-3*pwr(10, pin_dbm/10))}
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam pin_dbm = {pin_dbm}

* Settle time before the record, and the record of one 50 ns period, with its sample step
* The common-mode tail gates take a step when the tones start and settle through the tail gate
* feeds in about 45 ns, so the record starts after 100 ns. The last sample sits one step before
* the end, so the record holds exactly 50 ns / tstep samples.
.param settle = 100n
.param tstep = 5p
.param margin = 10
.csparam settle = {settle}
.csparam tstep = {tstep}
.csparam margin = {margin}

* Balun as a 2 x 100 ohm source, each side two tones in series
vsp1 sp mp sin(0 {emf/2} {f1})
vsp2 mp 0 sin(0 {emf/2} {f2})
vsn1 sn mn sin(0 {-emf/2} {f1})
vsn2 mn 0 sin(0 {-emf/2} {f2})
rsp sp rf_inp 100
rsn sn rf_inn 100

* LNA
xdut rf_inp rf_inn outp outn en clamp b3 b2 b1 b0 vdd 0 anslo

.control
op
let idd = -i(vdd)
echo "supply current at the operating point: $&idd A"

* Skip every figure when the bias is not running
if idd < 1e-3
  echo "no figure: supply current under 1 mA, the LNA is not biased"
  quit
end

* Transient from the operating point, with the internal step held at the record step
* The run starts saving 10 steps before the record and ends 10 steps after it, so that no
* sample of the record is extrapolated or taken from the shortened last step.
save outp outn
let tfrom = settle - margin * tstep
let tstop = settle + 50e-9 + margin * tstep
tran $&tstep $&tstop $&tfrom $&tstep

* Resample on the uniform grid, one step apart, and keep the 50 ns from settle
linearize outp outn
let vall = v(outp) - v(outn)
set grid = $curplot
let expected = 50e-9 / tstep
let first = margin
let last = margin + expected - 1
set first = $&first
set last = $&last
set expected = $&expected
setplot new
let samples = 0
let time = {$grid}.time[$first,$last]
let vout = {$grid}.vall[$first,$last]
setscale time
let samples = length(vout)
let tfirst = time[0]
echo "two-tone record: $&samples samples from $&tfirst s, $&tstep s apart"
if abs(samples - $expected) > 0.5
  echo "no figure: the record holds $&samples samples, not $expected"
  quit
end

* Write the tones, then the record, for measure/twotone.py
echo "f1_hz = $&f1" > twotone.txt
echo "f2_hz = $&f2" >> twotone.txt
echo "pin_dbm = $&pin_dbm" >> twotone.txt
set appendwrite
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata twotone.txt vout
.endc
