Design notes
============

These notes keep each design failure met while building ANSLO, with its
cause and its fix, and the runs made by hand outside CI. Figures name the
run that made them.

Core and load
-------------

Input pair sized on gm alone
   The plan expected gm1 near 12 mS and gmb1 near 3 mS at 0.9 mA. The kit's
   nfet_01v8 at 0.15 um has a threshold near 0.75 V with 0.2 V of
   source-to-body bias, and a body transconductance near 1.8 mS, so M1 needs
   80 um to reach Gm1 + gds1 near 14.9 mS. With gmf near 5 mS the input
   conductance is 10.2 mS a side. (Hand sweep of one device at tt.)

Tank tuned high
   The first tank capacitor of 0.36 pF put the gain peak at 2.61 GHz,
   because the mixer gates, device drains and wiring came to less than the
   budgeted 0.32 pF. A 0.45 pF capacitor moved the peak to 2.44 GHz.
   (Core with ideal bias sources at tt.)

Well diode
   The kit's pw2nd diode is the n+ to p-well junction. The p-well to deep
   n-well junction under M1 and M3 is the kit's parasitic pw2dn diode, so
   lna_core uses that one with the well's area and perimeter.

False current on the well
   The well bench first read 0.464 V at code 15 at ff_hot, over the 0.45 V
   limit. The operating point showed about 11 uA entering the well from no
   device. The kit's pw2dn model has a series resistance near 1e-12 ohm for
   this area, and the linear solve loses microamps across it. A 1 pH tie in
   front of the diode gives ngspice a branch equation there, and the well
   then reads 0.435 V at code 15 (signoff sim, bench well, ff_hot). KLU
   made the error larger, and a series resistor only moved it.
