The unary DAC's low segment fell short at every 64-code carry
===============================================================

The fine DAC's top three bits became seven equal unary units of two mirror
units each, decoded in dco_core to therm[7:1], each unit built as two copies
of the one-unit leg with its own switch pairs, dummies and drivers. The
first cut left the sinks and splitters as they were. It was monotonic at the
CI corners, but missed the 0.5 LSB row at every crossing and was not
monotonic at ss with low resistance and capacitance, -40 C and 1.71 V.

The table gives the worst DNL of the current into the main tails at the
carries, end-point LSB, bands 0 and 31, ring clamped (``signoff sim`` of
``signoff/agrquad.toml`` and ``signoff/crossings.toml``, bench dco_step,
schematic of the first cut, run folders ``build/attempt1/sim_step_CORNER``,
not kept in the repository).

=============== ========== ============ ============ ===================
corner          worst DNL  63/64, b0    895/896, b0  lowest DNL, b0
=============== ========== ============ ============ ===================
tt              +0.548     +0.541       +0.515       -0.032 (3/4)
ss_hot          +0.460     +0.460       +0.452       -0.027 (3/4)
ff_cold         +0.726     +0.726       +0.698       -0.034 (0/1)
ss_low_cold     +1.318     -0.669       +1.318       -1.178 (31/32)
ss_low_hot      +0.942     +0.381       +0.942       -0.281 (31/32)
ff_high_room    +0.768     +0.768       +0.741       -0.044 (3/4)
ff_high_cold    +0.949     +0.949       +0.929       -0.054 (3/4)
=============== ========== ============ ============ ===================

Cause. Two faults added. The 16th unit, which feeds the splitters of
fine[5:0], had its drain at split1 (0.47 to 0.76 V over the corners), while
every leg unit had its drain on its leg node, about one diode drop under the
supply (0.8 to 1.3 V). A DC operating point at ss with low resistance and
capacitance, 125 C, band 0 (development run, not kept) gave 4.420 uA in the
16th unit against 4.467 uA in the fine[6] unit, 1.1 % less, so the low
segment fell short of a unit and every 64-code and unit carry stepped by
about half an LSB too much at the CI corners and by 0.95 LSB at ff with high
resistance and capacitance. At ss with low resistance and capacitance the
second splitters' source split2 also sat within 0.06 V of the legs (0.78 V
against 0.77 to 0.87 V at -40 C, 0.97 V against 1.03 to 1.10 V at 125 C), so
those splitters ran in triode and their share followed the difference
between main_p and latch_p. The carries under 64 then read from +1.25 to
-1.18 LSB, and the unit carries rose by 0.09 to 0.3 LSB from each unit to
the next as the current moved from the latch tails to the main tails.

Fix. Every sink of a unit leg sits under a cascode on split_gate (nfet,
8/8 um in 1 um fingers, one for each mirror unit), so its drain sits at the
16th unit's, and the first splitters of fine[5:3] sit under lvt cascodes
(8, 16 and 32 fingers of 1/8 um) at the eighth splitter's drain voltage.
The splitter gate's p source went from 4/1 to 2/1 um, which lowers
split_gate by 0.13 to 0.2 V and keeps the second splitters and the lvt
cascodes in saturation under the legs at ss with low resistance and
capacitance. The feed and the units now share their drain voltage, so they
match whether the feed saturates or not.

The cascodes are fingered at 1 um because the models bin by finger width:
at ss with low resistance and capacitance, -40 C, 1.0 V of gate and 0.8 V of
drain, one 8 um finger carried 1.40 times the current of eight 1 um devices,
and eight fingers of 1 um carried 1.02 times.

The table gives the worst DNL over bands 0 and 31 of each step toward the
fix, from ``dco_step.dac_currents`` decks with the sign-off's headers and
ngspice settings (development runs, schematic netlist variants, not kept).

=============== ========= ============= =============== ===============
corner          cascodes  and 2/1 um    cascodes and    kept design
                on sinks  gate source   4-unit stack
=============== ========= ============= =============== ===============
tt              0.223     0.288         0.261           0.068
ss_hot          0.200     0.283         0.251           0.107
ff_cold         0.312     0.361         0.335           0.025
ss_low_cold     1.252     0.157         0.131           0.110
ss_low_hot      0.380     0.242         0.166           0.109
ff_high_room    0.326     0.365         0.350           0.024
ff_high_cold    0.387     0.410         0.402           0.025
=============== ========= ============= =============== ===============

The cascodes on the sinks alone removed the half LSB of the unit carries
and left the carries onto bits 3 to 5 at +0.2 to +0.4, where the first
splitters of fine[5:3] worked at a higher drain voltage than the eighth. The
cascodes there brought those carries to within 0.02 LSB. The lower
unit drain voltage takes the DAC's full scale down by 1.0 to 3.2 % against
the first cut at the same corners, since the diode units keep their drain
on dac0.
