The held vbn line droops in a long standby
==========================================

In standby the filtered vbn line of dco_bias keeps its charge behind two
off switches, Mfilter_en and Mfilter_late, whose far side Mhold_vbn pulls to
VSS, so both see the line's 0.8 V. An operating point of the standby state
with the line held at its lock level (model bench, standby_droop in
bench/model.py, schematic) reads a leak out of the line of 7.2 pA at ss_hot
and at ss with low resistance and capacitance, 125 C, and 9.9 pA at tt,
125 C: 605 to 920 uV a millisecond on 9.5 to 12 pF, about 0.11 % of
frequency a millisecond at ss_hot (model bench, signoff sim at ss_hot), so
some 2 ms of standby uses the whole 0.2 % drift case. Most of it is not the switches' channels but the junction
of Mfilter_late's diffusion on its far side to the grounded substrate. At
27 C and -40 C the leak is under 0.01 pA.

Attempt, not kept
-----------------

A five-transistor follower of vbn, on only while the DAC leg is off, held
the far side of the switches at the line's level once en_late had fallen,
and Mfilter_late sat in its own p-well over deep n-well, tied to that node.
The leak fell to -0.09 pA at ss_hot, 0.004 pA at ss with low R and C,
125 C, and -0.25 pA at tt, 125 C (-7.8, 0.45 and -23 uV a millisecond), for
0.44 to 0.64 uA more in standby, and the relocks with the droop of 1 ms and
100 ms of standby added held at every corner and crossing (make seeds on
05e1e5c, 0.479 to 0.669 us over eight seeds, schematic).

Its nine devices sit in dco_bias, ahead of the ring and the clock path in
agrquad_analog, so the quadrature bench's fixed seeds drew other mismatch
for every later device. On that draw sample 12 read 4.24 degrees against
the 4 degrees of the quadrature row, which the earlier draw met at 3.46
(clean-clone CI run of f495e64). Sample 12 is set by the ring itself (2.84
degrees at its nodes) and by the ckb inverter, whose area the ss_hot top
band caps (doc/failures/clk_quadrature_mismatch.rst); the later gate
stages and the phase buffer at twice their widths read 4.25 degrees on
the same draw (signoff sim of the quadrature bench, 30 samples at tt). A
row once met may not be missed, so the follower waits for the quadrature
margin, and the line's droop stays open.

The model bench prints the droop at every corner and crossing, and judges
the relock with the drift that 1 ms and 100 ms of standby add to the 0.2 %
case. At ss_hot 100 ms of droop moves the ring by some 11 %, past what the
retained codes reach, so that relock is not run and its row has no figure.

Mend
----

The switch on the line side is now a pfet_01v8_lvt whose drain on the line
is the inner diffusion of two fingers, and the line is 25.6 pF
(doc/failures/dco_bias_cold_start_line.rst). The leak is 0.84 pA into the
line at 125 C, 29 uV a millisecond upward at ss_hot, and the relock after
100 ms of standby runs at every corner and crossing, within 0.659 us
(clean-clone CI run of 464f8d4, model). The
device count of dco_bias is unchanged, so the quadrature run's draws are
those of the run above.
