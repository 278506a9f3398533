Phase spacing under mismatch
============================

The quadrature bench runs agrquad_analog at its corner's 800 MHz code with
the divider at N = 8, the gates open and each output into its 20 fF of wire
and its lane sampler. At tt it runs 30 fixed-seed mismatch samples. With the
clock path as first drawn, the worst spacing error of the four phases at
clk_out was 0.62 to 12.99 degrees, 26 of the 30 samples over the 4 degrees
of the specification (quadrature bench, schematic, 30 samples at tt,
development run of the first drawn path). At the
ring's own nodes the same samples gave 0.41 to 2.93 degrees, and without
mismatch every corner gave 0.16 to 0.18 degrees.

Cause. Probing every node of the clock path on the worst sample put most of
the error in the first inverter of the gate, on the ring's rising edge
(ring node to ckb falling). The ring node rises at about 5 mV/ps there, so
each millivolt of that inverter's threshold moves the edge by 0.2 ps. The
inverter's NMOS was nfet_01v8 at 0.42/0.15 um, and the kit scales that
device's threshold mismatch with three geometry factors that reach 4.1 at
minimum size, which gives 56 mV of sigma. Every later stage used the same
minimum NMOS, at 35 to 45 mV. The lvt NMOS has no such factors (22 mV at
0.42/0.15 um).

The first inverter is also the only load the gate puts on its ring node,
and the ring's top band at ss_hot (884 to 905 MHz) has little room over the
880 MHz of the band_margin_high row. A ring run at band 0, fine 1023, ss_hot
gave 905.2 MHz with the first drawn inverter, 900.2 MHz with 0.84/0.42 um,
884.0 MHz with 1.26/0.84 um and 868.7 MHz with 1.68/1.26 um (lvt NMOS and
PMOS widths, L = 0.15 um), so the inverter's gate area is capped near
0.32 um2.

Attempts, each a 30-sample development run at tt (quadrature bench,
schematic, the same seeds as CI):

A. Every NMOS of the gate's clock path and of the phase buffer made lvt and
   wider, the later stages about doubled, and the first inverter 0.84 um lvt
   NMOS with a 0.42 um PMOS. Worst 4.91 degrees, 3 of 30 over. The output
   duty rose from 44.5 to 55.1 %.
B. As A with the first inverter at L = 0.3 um (0.84 um NMOS, 0.6 um PMOS).
   Worst 4.46 degrees, 2 of 30 over, duty 58.4 %.
C. As A with the first inverter at the area cap, 1.26 um lvt NMOS and
   0.84 um PMOS. Worst 4.47 degrees, 2 of 30 over, duty 52.2 %. Taken.
D. The ckb nodes of ph0 and ph180, and of ph90 and ph270, joined by a pair
   of minimum cross-coupled inverters so that each pair switches at the
   crossing of its two ring phases. Worst 4.51 degrees, 3 of 30 over. Not
   kept.
E. The first inverter's area moved into the NMOS, 1.68 um lvt NMOS and
   0.42 um PMOS, since the NMOS sets the rising edge that the spacing row
   judges. Worst 4.33 degrees, 1 of 30 over, but duty 58.4 %. Not kept.

Over the 120 spacings of a run the error has a standard deviation of 0.97
degrees at the ring's nodes and 1.49 degrees at clk_out with C (1.70 with
A, 4.91 as first drawn). The ring's share alone reaches 2.98 degrees in one
sample, so the clock path would need about half of its present spread, four
times the first inverter's area, to bring the worst of 30 samples under 4
degrees with margin. By the ring runs above, that area would take the
ss_hot top band below 830 MHz.

Result. C is in the schematics. In the clean-clone CI run of 1b57dbf the
quadrature row reads 4.47 degrees, with samples 10 and 17 over (4.12 and
4.47 degrees), and stays open. Ways to reach it that change the plan: drive the
divider and the three dummies from a buffered copy of the ring phase, which
frees about 6 fF on every ring node for the first inverter, or a
differential first stage on each ring pair, which attempt D only
approached.

The clock_path bench, whose drivers give 50 % square edges, now reads
54.4 % duty at its outputs at tt, outside its own 48 to 52 % target. The
first inverter's threshold now sits where the ring's waveform, not a square
edge, holds 50 %, so that target no longer describes the path, and the
quadrature bench judges the duty on the ring itself.

Draws after the DAC's final drivers
-----------------------------------

The fine DAC's matched final drivers (dco_dac_carry_glitch.rst) added 80
devices to dco_core, ahead of the clock path in the netlist. The quadrature
bench's 30 fixed seeds therefore draw other mismatch on the clock gates than
before, with the clock path unchanged. In the clean-clone CI run of f1f2b46
the worst spacing over the 30 samples is 3.76 degrees (sample 17), and the
row is met. The same clock path missed it on two samples, at 4.15 and
4.44 degrees, in the run of 220604f, so the margin comes from the draw and
the row stays as close to its limit as the records above describe.
