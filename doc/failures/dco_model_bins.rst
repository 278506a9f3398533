Kit models bin by total width
=============================

Scaled current mirrors and DAC bits in the first dco_core gave ratios that were
wrong and moved with temperature. In the kit's models a device of nf fingers is
binned by its total width, so an 8-finger copy of a 1 um diode carried 13 %
more current per finger at -40 C and 8 % less at 125 C than the diode, and
narrow 0.42 um fingers behaved worse still. Some geometries (for example
nfet_01v8 at W = 6.72, L = 0.15 with 4 fingers) also stopped ngspice with a
negative mobility at one corner or temperature.

Every matched group now uses either repeated identical instances (DAC units,
splitters, band caps) or devices of 7 um or more of the same finger width (tail
mirrors, base legs, bias diodes). Each geometry in dco_core and dco_bias was run
through an operating point at tt, ss and ff, each at -40, 27 and 125 C, before
use.
