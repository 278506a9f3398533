Ring latched in common mode
===========================

The first starved ring fed both inverters of each cross-coupled pair from one
shared head and one shared foot. Started from ph0 = ph180 = 0 and ph90 = ph270
= 1 it stayed there (schematic, tt, ideal tail currents), and from a clean
differential start it fell into the same state whenever the latch current was
below about 1.4 times the main current. With shared tails the latch pulls the
two low nodes up with half its current in common mode and with all of it in
differential mode, exactly as the main inverters do, so no ratio both breaks
the latched state and lets the ring switch.

Each latch inverter now has its own head and foot. In common mode a node meets
half the main current against its own latch tail, in differential mode the full
main current against the same latch tail, so latch currents between one and two
times the main current break the latched state and still let the ring switch.
The tails are sized for that window at every fine code, and the ring starts
from the common-mode state at tt, ss_hot and ff_cold.
