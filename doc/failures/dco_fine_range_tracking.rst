The fine range made to follow the ring's switches
=================================================

The fine range spread from 23.8 % of the frequency at ss with low
resistance and capacitance, 125 C and 1.71 V (``ss_low_hot``) to 123.0 % at
ff with high resistance and capacitance, -40 C and 1.89 V
(``ff_high_cold``), in the clean-clone CI run of 76eebbc (the README's
tables). The loop gain G
then spans about 0.06 to 0.5, and at the high end the fine step alone sets
a limit cycle over 20 ps. The aim was a fine range within about 2 to 1 over
the three CI corners and the four crossings.

Cause
-----

The DAC and the bases take their currents from the same Vgs over R reference
through fixed mirrors. The feed of the DAC stays at 0.179 of one base leg at
every corner, so the ratio of DAC current to base current does not move.
What moves is how much of that current the ring can use. The reference's
output leg (Mout) carries 9.52 uA at ``ss_low_hot``, 6.74 at ``ss_hot``,
8.16 at ``tt``, 9.71 at ``ff_cold`` and 7.01 at ``ff_high_cold``, so the
slow switches get the most current where the poly is low and the fast
switches the least where it is high. At ``ss_low_hot`` the heads sit at 1.57
V under a 1.71 V supply and the feet at 81 mV on average (band 0, fine 512),
so the tails are in triode and the switches set the ring's current. Steering
current between the main and latch tails then moves the frequency little. At
``ff_high_cold`` the fast switches take whatever the tails give, and at fine
code 0 the strong latch brings the ring near its stall.

Development runs of the ring on netlist variants (bands 0 and 31 at both
DAC ends, not kept) show which current has to follow the ring. At
``ss_low_hot`` the DAC alone at 2 and 3 times its scale gave 29.9 % and
31.5 %, while the bases at 0.6 times gave 62.5 % and bases and DAC together
at 0.7 times gave 39.5 %. At ``ff_high_cold`` the DAC at half scale gave
79.8 %, and bases and DAC at 1.4 times gave 67.3 %. A DAC fed from a
replica of a ring stage, or from the current the tails really carry, would
be smaller at ss and larger at ff, which moves the fine range the wrong
way. The whole tail reference has to follow the switches instead, about
0.7 times today's at ``ss_low_hot`` and 1.4 times at ``ff_high_cold``, while
``ss_hot`` keeps its top band and ``ff_cold`` its lowest. That is a current
that does not follow the poly corner and is about 1.24 times larger at ff
than at ss at one temperature, where Vgs over R gives 0.88.

Change
------

In ``dco_bias`` the two lower res_high_po segments of the reference (R3 and
R4, about 107 kOhm) became one standard nfet in deep triode, ``Mtrack`` (W
0.42, L 12, gate at VDD, about 140 kOhm at tt). Its share of the resistance
follows the ring's switches, so the reference falls at ss and hot and rises
at ff, and half the chain no longer moves with the poly corner. ``Mout``
went from 24 to 36 um (3 to 4.5 times the reference, same fingers), so that
the top band at ``ss_hot`` stays near 880 MHz. With dco_bias alone at its
operating point, Mout carries 7.44 uA at ``ss_low_hot``, 6.81 at ``ss_hot``,
11.04 at ``tt``, 16.34 at ``ff_cold`` and 13.60 at ``ff_high_cold``. Over
-40 to 125 C the current now falls to 0.55 to 0.59 of its cold value,
against 0.83 to 0.86 before, and it rises by 4.4 to 7.4 % per 100 mV of
supply, against 0.8 to 0.95 %.

Runs
----

The baseline figures come from the clean-clone CI run of 76eebbc. The
attempt's figures come from signoff sim of the crossings dco bench at
``ss_low_hot`` and ``ff_high_cold``, and of the dco bench of
``signoff/agrquad.toml`` at ``tt`` and ``ff_cold``, on the schematics of
cc90831 with the change above. At ``ff_cold`` no band reached 500
MHz, so the bench stopped before its lock and drift runs.

The columns are the fine range, the band cover at its low and high ends,
the band overlap, the lock code margins at 500 and 800 MHz, the drift at
fixed codes, the drift allowance (all in % or MHz as the bench prints them)
and the supply pushing in % per 100 mV.

============ ======== ===== ====== ======= ======= ====== ====== ====== ====== =====
corner       circuit  range low    high    overlap m500   m800   drift  allow  push
============ ======== ===== ====== ======= ======= ====== ====== ====== ====== =====
ss_low_hot   baseline 23.8  430.5  989.7   75.9    40.0   39.8   9.4    -0.64  5.20
ss_low_hot   Mtrack   34.6  354.2  932.6   81.4    39.9   41.3   42.2   -56.05 9.63
ff_high_cold baseline 123.0 143.2  1174.4  87.6    45.5   41.2   10.9   89.7   -0.91
ff_high_cold Mtrack   38.0  379.1  1545.8  80.4    43.0   42.7   32.7   -35.26 4.28
tt           baseline 52.1  279.7  1107.2  84.4    43.6   45.2   3.3    37.1   1.86
tt           Mtrack   32.4  391.4  1219.4  79.6    39.2   43.3   40.3   -55.09 7.22
ff_cold      baseline 67.3  374.8  1401.4  85.8    38.2   45.5   8.4    42.3   0.28
ff_cold      Mtrack   27.5  661.6  1649.2  79.2
============ ======== ===== ====== ======= ======= ====== ====== ====== ====== =====

The tt and ff_cold benches also run their corner at -40 C and at 125 C
with 1.71 V. At tt these read fine ranges of 25.0 % and 39.1 % and drift
allowances of -65.76 % and -46.18 %, with the cover, overlap and margin rows
met. At ff_cold the cold point stopped as the corner did, and the hot point
read a fine range of 36.6 %, a lowest band of 469.0 MHz, a 500 MHz margin
of 13.2 % and a drift allowance of -48.05 %.

A development run of the same variant put the top of band 0 at ``ss_hot``
at 887.1 MHz (fine range 39.6 % in that band). The ``ss_hot`` bench was not
run, since every bench run already missed the drift row by far. The
oscillator level drew 2.10 mA in place of 1.74 mA at tt (band 6, fine 450,
development run), about 0.65 mW more at a fixed code.

The drift runs show where the fine range went. At ``ss_low_hot`` the 800
MHz lock code (band 1, fine 423) runs at 950.9 MHz at -40 C and 1.71 V,
1115.8 MHz at -40 C and 1.89 V and 804.5 MHz at 125 C and 1.71 V. At
``ff_high_cold`` the same code (band 12, fine 438) falls from 804.6 MHz at
-40 C and 1.89 V to 615.8 MHz at 125 C and 1.71 V. The ring, now starved
alike at every corner, follows its reference, and the reference follows
the switches' mobility and the supply on Mtrack's gate.

Outcome
-------

Not kept. The fine range closed from 5.2 to 1 (23.8 to 123.0 %) to 1.4 to 1
(27.5 to 38.0 %) over the four bench runs, and to 1.6 to 1 with the
temperature points of the tt and ff_cold benches. But the drift at fixed
codes rose to 32.7 to 42.3 %, and the drift allowance fell to between
-35.26 and -65.76 % against a row of 0 at every point run. The lowest band
at ``ff_cold`` rose to 661.6 MHz against a row of 500 MHz, since the fast
cold ring now gets 1.68 times its old current. The change is not in the
repository, and this note records it.

Development runs of dco_bias alone with other reference chains showed the
same trade. With Mtrack's gate on the reference's own follower node the
supply slope fell to about 1 % per 100 mV, but the current fell to 0.45 to
0.70 of its cold value over temperature. With xhigh_po, whose negative
temperature coefficient offsets Mtrack's, the current kept today's
temperature slope (0.80 to 0.85) only once the poly dominated the chain, and
then the ratio of ``ss_low_hot`` to ``ss_hot`` went back to 1.31 to 1.37,
against 1.41 today. A tail reference that follows the switches over process
and the poly corner but not over temperature and supply is still wanted. It
needs an element that the kit's passives cannot give, for example a voltage
that rises with temperature (from a difference of two gate voltages) on
Mtrack's gate, or a ring whose drift the loop's range absorbs in some other
way.
