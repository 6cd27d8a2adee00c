.. ----------------------------------------------------------------------------
.. comparator_wake_kick.rst  waking the comparator kicked its bias gates
.. ----------------------------------------------------------------------------

Waking the comparator kicked its bias
=====================================

Symptom
-------
In the first sleeping version of the second-cut comparator the preamp ran at
about 1.5 times its current for the first microsecond after each wake at
ss_1v08_0c, and its outputs came up at 0.46 V instead of 0.30 V, which put
the input pair near triode at low common mode (scratch block run of the
comparator alone, schematic). The cascode gate fell from 0.52 V to 0.20 V at
the wake and the bias gate by 28 mV, and both took about 1 us to recover, so
the delay depended on how long ago EN had risen.

Cause
-----
The tail mirror and its cascode were large devices at 2 um length on the
shared bias and cascode gates, whose only drive is a diode at one unit of
current. While asleep they carry no current and sit in triode; at the wake
they go to saturation, and their gates give up about a third of
Cox W L Vov each, which the diodes replace only slowly.

Fix
---
All switched mirrors are units of 0.5 um by 0.5 um at the density of a
smaller bias diode, so their gate area is a tenth of what it was. The bias and
cascode gates carry 3.4 pF and 1.4 pF of pMOS gate capacitance, and two
dummies with source and drain on the wake line take the opposite charge at the
same moment. A channel that forms takes three times the charge of one that
pinches off, and the dummies' overlap sees the whole wake swing, so they have
about a fifth of the switched gate area. The preamp output
level 80 ns after a wake now lies within +0.7 %, -0.2 % and +1.6 % of its
settled value at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c, and within 0.8 % at
280 ns (scratch block run with the final sizes, schematic).
