The ring was too noisy for its budget at ff with high R and C, -40 C
===================================================================

The model bench at ff devices with high resistance and capacitance, -40 C
and 1.89 V (``ff_high_cold`` of ``signoff/crossings.toml``) gave 16.86 ps
of jitter against the 14 ps row on the old noise estimate, and 17.77 ps on
the estimate with signed transfers and whole-sweep fits
(doc/failures/ring_noise_estimate_signs.rst): ring devices 16.07, bias
5.18, DAC 4.27, TDC quantisation 4.88, on the schematics of e57253f. The
plan's section 4 budgets the ring 8 ps, the bias 4, the DAC 2.5 and the
total 11.2.

Cause. The flicker came through the tail lines, not the switching devices:
the main tail's n diode gave 48 % of the free ring's noise at 1 MHz, the
feet 18 % and the main p diode 11 %. The n tail family (n diodes and feet)
was the standard nfet, whose 1/f noise at the same size and current is
above the lvt device's in the kit's models.

Attempts
--------

The figures of the first four are bench/ring_noise.py on variant netlists
of dco_core with the crossing's header, band 1, fine 403 (development
runs, not kept; their band maps came from short dco_sweep runs).

1. Longer channels on the tail families (heads, feet and their diodes at
   twice the length). The flicker fell, but the ring's frequencies at the
   same codes moved far enough that the band map and every band row would
   have to be set again (figures not kept). Not kept.
2. The ring scaled by 2 (switches, tails and their diodes). The top band
   rose by 46 %, since the fixed loads (divider, phase buffers, wire) do
   not scale and the ring then runs faster; the bands would need twice the
   capacitance and more. Not kept.
3. The main p diode's family at L = 4 and L = 5 (in place of 0.5), and
   the standard pfet in place of the lvt one. Both read more noise at
   1 MHz, the longer devices through their larger gate voltage and the
   standard pfet through its own 1/f level. Not kept.
4. The n tail family (main and latch n diodes, feet and latch feet) as
   nfet_01v8_lvt at the same sizes. The ring's excess-time PSD at 1 MHz
   fell from 4.776e-28 to 1.567e-28 s^2/Hz (-4.8 dB), with the band ends
   within 1 % (ss_hot top band 887.3 MHz, ff with high R and C 804.8 MHz at
   band 1). Kept.

With attempt 4, the unary DAC (doc/failures/dco_dac_unary_split.rst) and
the mended estimate, the model bench reads the figures in the table at
the end (``signoff sim``, schematic, runs named there). The 14 ps row holds
at every CI corner and at the crossing. The plan's budget of 11.2 ps in all
does not hold at the crossing: the ring reads above 8 ps there, the bias
above 4 (the vbp diode of dco_bias, 6.8 % of the free ring at 1 MHz, whose
line is not filtered), and the DAC above 2.5, where the 14 unit cascodes'
channel noise passes to the legs above 10 MHz once their source nodes'
capacitance takes over from the sinks under them. The main p diode leads
the ring's share (28.5 % at 1 MHz). Its family cannot take a longer
channel without moving the bands (attempts 1 and 3), so what is left is
more current for the same frequency, a ring with larger devices and
larger bands, which moves every band row and the layout's speed margin.
That stays open (jitter_budget_crossing in signoff/pending).
