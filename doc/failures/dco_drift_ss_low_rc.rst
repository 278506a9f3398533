The ring follows the supply at ss with low resistance and capacitance
=====================================================================

At process ss with resistance and capacitance low, 125 C and 1.71 V, the
dco bench gave a drift allowance of -3.9 % with its drift points on the
straight-line code (band 6, fine 545 ran at 814.2 MHz at -40 C and 1.71 V
and at 907.9 MHz at -40 C and 1.89 V, a drift of 11.5 % against a fine
range of 24.9 % and a band step of 5.8 %). At -40 C and 1.71 V it was
-1.5 %. With the drift points moved to the lock code that the middle-code
run gives (band 6, fine 446), the same crossings read -2.1 % and +0.3 %
(``signoff run signoff/crossings.toml``, schematic). The first row stays
missed and is listed in ``signoff/pending``.

Cause. A development run of the ring at that crossing (band 6, fine 545,
-40 C) put the mean of the p tail's drain at 1.616 V under a 1.71 V supply
and the n tail's at 77 mV, so both tails sit in triode. The res_high_po
reference gives its largest current where its resistor is low and the
slow devices raise Vgs, and the slow inverters with the lightest band load
need the least. The ring then runs at the speed of its inverters and
follows the supply: 5.9 % per 100 mV at the lock code, against 1.8 % at
ff_cold and 0.5 % at ff with high resistance and capacitance. The gate
voltages of the tails moved by 7 mV over the supply range, so the bias
itself adds little. Scaling the whole bias by 10 % moved the ring by about
4 %, so a supply-compensating bias would need a current that falls by
about 30 % over the supply range at this crossing, and would overturn the
fast corners, where the ring is starved.

Attempts. Each was a development run of the dco bench on netlist variants
at the listed corners (schematic, drift points on the straight-line code
as the bench then placed them). The loop columns come from ``signoff run
signoff/agrquad.toml`` on the same variant.

====================================== ======= ======= ======== ======== =====================================
Change                                 ss_low  ss_low  ss_hot   ff_high  Other rows
                                       hot     cold    top band cold FR
====================================== ======= ======= ======== ======== =====================================
kept design                            -3.9 %  -1.5 %  905 MHz  118 %    every row met
tails W 96 to 88                       +2.8 %  +5.5 %  867 MHz  188 %    band_margin_high missed (880 MHz)
DAC feed W 32 to 44.8 (DAC x 1.4)      -1.4 %  -1.2 %  933 MHz  139 %    not run
tails W 92 and DAC x 1.4               +2.3 %  +2.5 %  916 MHz  176 %    ff_cold: model_agreement 33.5 %,
                                                                         settle_fit 62.9 %
no supply-rising bias current          +1.7 %  +2.5 %  895 MHz  not run  ff_cold: deterministic_jitter
                                                                         35.4 ps, settle_fit 31.8 %;
                                                                         ss_hot: settle_fit 25.8 %
====================================== ======= ======= ======== ======== =====================================

Narrower tails take the ring out of triode at this crossing, but the same
change starves it at ff with high resistance and capacitance, where fine
code 0 ran the ring at 73 to 349 MHz and the band map no longer fell at
every band step (tails W 88 with the DAC at 1.4 times). A wider DAC alone
widens the fine range too little. Tails at W 92 with the wider DAC meet
every DCO row at every corner and crossing, but take the loop gain at
ff_cold from 0.26 to 0.30, and the transistor step run there recovered by
4.6 ps a cycle, with the fine code moving by three codes, where the model
settles in five cycles.

The fifth attempt removes the two long p devices (Msupply) that added a
current rising with the supply to the bias, on the assumption that the ring
slows at high supply at a fixed current. The ring speeds up with the supply
at every corner and crossing (the pushing figure of the dco bench), so that
current only adds to the drift, and removing it brought both crossings
above zero with every DCO row met. The loop at ff_cold then locked at fine
509, three codes under the 512 carry, and its dither crossed that carry:
deterministic jitter rose from 29.0 to 35.4 ps and the behavioural fit
from 5.9 to 31.8 %. The change waits for a loop whose limit cycle does not
straddle a major carry (the sigma-delta modulator on the fine code's
fraction), and is not taken into the design.
