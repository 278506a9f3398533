The fine DAC's low segment fell short at every 64-code carry
===========================================================

In the loop bench's step run at tt (clean-clone CI run of 8520768, schematic)
the transistor loop came back from the 100 ps step at about 0.7 of the model's
rate, and ``model_agreement`` read 70.9 %. The loop held lock at fine 452 in
band 5. Ring runs at fixed codes there (development run of
``dco_sweep.ring_frequencies``, tt, band 5) gave 252 kHz a code from 440 to
447 and from 448 to 464, but 6.4 MHz, about 26 of those steps, from 447 to
448. The model and the preset search take the gain from the band's five-point
curve, 345 kHz a code, so they saw the DAC as 1.4 times stronger than it is
inside a 64-code segment.

Cause. The six low bits get their current from a sixteenth unit
(``Msplit_feed``) whose drain is the common source of the first splitters.
Their gate came from a p diode under VDD, which put that drain at 0.24 V at
tt, band 5, so the feed sat in triode and carried 2.80 uA against the 3.84 uA
of a unit leg (development run of a DC operating point). The feed's overdrive
doubled when the DAC reference went from 12 to 6 diode units
(dco_ring_speed_wire.rst), and the DNL check of dco_dac_division.rst had been
made before that, in band 0 only. Because the gate followed the p threshold
down from VDD and the splitters' own n threshold took a second drop off it,
the shortfall was worst at ss and -40 C, where the feed carried about a
quarter of a unit and the 63 to 64 carry stepped by 48 LSB.

Fix. ``Mgate_src`` (p, 4/1 um, gate on vbp) now feeds five unit devices in
series (``Mgate_stack0`` to ``Mgate_stack4``, gate and top drain on
split_gate). The stack is an n device five times as long as a unit, so split1
sits above the feed's saturation edge and follows the n devices over process
and temperature. The second splitters' source then stays about 0.1 V under
the legs at ss and -40 C, their lowest point, where a sweep of the gate
showed them failing at 0.02 V.

The figures below are the worst DNL of the current into the main tails'
diode at the binary carries, end-point LSB, ring clamped, in bands 0 and 31
(development runs of ``dco_step.dac_currents`` with the sign-off's
ngspice settings, schematic). Four units in series were tried first and left
1.09 LSB at ff_cold in band 0.

================== ============== ============== ============== ============== ==============
Splitter gate      tt             ss_hot         ff_cold        ss, -40 C      ff, 125 C
================== ============== ============== ============== ============== ==============
p diode            +17.84, +7.43  +21.58, +10.26 +10.07, +3.15  +47.95, +36.07 +11.54, +3.49
four units         +0.90, +0.63   +0.83, -0.51   +1.09, +0.83   +0.95, +0.64   +0.84, +0.53
five units         +0.54, +0.46   -0.78, -0.66   +0.72, +0.66   +0.54, +0.44   +0.53, +0.40
================== ============== ============== ============== ============== ==============

Each cell gives band 0, then band 31. The negative figures at ss_hot are the
511 to 512 carry of the unit legs, which the splitter gate does not touch.
The dco step bench now prints ``dac_dnl_lsb`` at bands 0 and 31, and the row
``dac_dnl`` holds it to 1 LSB at every corner.
