ANSLO two-tone intermodulation

.include ../spice/anslo.spice
.include mixer_load.spice
.include twotone_tones.spice

* Mixer gates
xmixp outp 0 mixer_load
xmixn outn 0 mixer_load
.end
