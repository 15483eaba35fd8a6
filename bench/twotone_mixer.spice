ANSLO two-tone into a switching mixer

.include ../spice/anslo.spice
.include switching_mixer.spice
.include twotone_tones.spice

* LO at band centre, 0.5 V with 0.4 V peak on each side through 50 ohm
* 2.44 GHz is a whole multiple of 20 MHz, so the two-tone record holds whole LO periods too.
vlop lo_sourcep 0 sin(0.5 0.4 2.44e9)
vlon lo_sourcen 0 sin(0.5 -0.4 2.44e9)
rlop lo_sourcep lop 50
rlon lo_sourcen lon 50

* IF load, a transimpedance input of 1 kohm and 10 pF a side about 0.5 V
vifcm ifcm 0 0.5
rifp ifp ifcm 1k
rifn ifn ifcm 1k
cifp ifp 0 10p
cifn ifn 0 10p

* Mixer on the LNA outputs
xmixer outp outn lop lon ifp ifn 0 switching_mixer
.end
