Fine DAC not monotonic at code 512
==================================

The first lower segments of the fine DAC were made by copying one unit through
a p mirror into a diode of eight units. At code 511 to 512 the output fell by
3 to 10 LSB (DC operating point, schematic, tt, ss_hot and ff_cold), worse when
hot. The diode units worked at a drain of about 0.6 V and the legs near 1.1 V,
the p copy and its diode also sat at different drain voltages, and the drain
dependence of these long devices was enough to make an eighth about 10 % too
large. The n steering switch to the main tails also dropped 0.15 V from its
body effect.

The sixteenth unit now feeds eight equal splitters that share gate and source,
with all drains near 1.1 V, and the eighth splitter feeds the next eight. The n
steering switch is an lvt device. Over all 1023 steps in band 0 the DNL now
lies between -0.08 and +0.98 LSB at tt, ss_hot and ff_cold.
