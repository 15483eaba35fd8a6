* ANSLO load tanks

.subckt lna_load outp outn vdd vss

* Lumped coils
* Each 6 nH coil is a series L and R with R = 2 pi f L / Q = 11.5 ohm for Q 8 at 2.44 GHz,
* plus 40 fF of winding capacitance to substrate at the output end
lcoilp vdd coilp 6n
rcoilp coilp outp 11.5
ccoilp outp vss 40f
lcoiln vdd coiln 6n
rcoiln coiln outn 11.5
ccoiln outn vss 40f

* Tank capacitors
* 0.42 pF with the mixer, device and wire capacitance puts the gain peak a little above 2.44 GHz,
* so the band is held at both capacitor corners
xctp outp vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xctn outn vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3

.ends lna_load
