Band search direction and the top band
======================================

The band code adds capacitance, so band 0 is the fastest band and band 31 the
slowest. The first band search counted up from band 0 at 87.5 % of the DAC,
took band 0 at once at every corner and then failed its 12.5 % check (logic
bench, cal_fail at tt and at ff with high resistance and capacitance).

It now climbs in frequency from band 31 and stops at the first band whose
middle code reaches the target, which puts the target a band step or less
below the middle. At ss_hot no band's middle code reaches 800 MHz (band 0
runs 778 MHz at code 512), so the search then takes band 0 if its 87.5 %
code reaches the target, and the lock code is 605.

With the middle code the tt lock code at 800 MHz was 512, on the DAC's
largest carry, and the loop bench's tt code 511. The sigma-delta dither then
crossed the carry every few cycles, and each crossing moved the phase by
about 20 ps (transistor hold run at tt: deterministic jitter 38.3 ps). The
search now tests code 480, and every lock code of the corners and crossings
at N = 5 to 8 lies from 353 to 479 (605 at ss_hot), 33 codes or more from
any 256-code carry.
Taking the test at 87.5 % from the start put the lock codes between 600 and
900, where the curve flattens, and the loop gain at the high end of the span
fell from 0.42 to 0.26.
