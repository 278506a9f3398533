The held vbn line droops in a long standby
==========================================

In standby the filtered vbn line of dco_bias keeps its charge behind two
off switches, Mfilter_en and Mfilter_late. Their far side was pulled to VSS
by Mhold_vbn, so both saw the line's 0.8 V across them. An operating point
of the standby state with the line held at its lock level (model bench,
standby_droop in bench/model.py, schematic) read a leak out of the line of
7.2 pA at ss_hot and at ss with low resistance and capacitance, 125 C, and
9.9 pA at tt, 125 C: 605 to 920 uV a millisecond on 9.5 to 12 pF, about
0.13 % of frequency a millisecond, so 1.5 ms of standby used the whole 0.2 %
drift case. Most of it was not the switches' channels but the junction of
Mfilter_late's diffusion on its far side to the grounded substrate.

A five-transistor follower of vbn, on only while the DAC leg is off, holds
the far side of the switches at the line's level once en_late has fallen,
so the channels see no drain-source voltage, and Mfilter_late sits in its
own p-well over deep n-well, tied to that node (diode_pw2dn models the
well's junction, which the follower drives). The leak is now -0.09 pA at
ss_hot, 0.004 pA at ss with low resistance and capacitance, 125 C, and
-0.25 pA at tt, 125 C (the line rises slightly, from the follower's offset
of about 1.5 mV), -7.8, 0.45 and -23 uV a millisecond. The follower adds
0.44 to 0.64 uA in standby and nothing in lock. The model bench prints the
droop at every corner and judges the relock with the drift that 1 ms and
100 ms of standby add to the 0.2 % case. The well must be drawn with the
core.
