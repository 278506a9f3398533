Duty shift through gate and buffer
==================================

With the first sizes the gate's NAND2 pulled up through a 0.6 um PMOS and the
first buffer stage had a PMOS to NMOS ratio of 2.2. Both made the falling edge
slower than the rising one, so the gate added 1.0 % of duty and the buffer 0.6
% at 800 MHz (clock_path.py path bench, schematic, tt). clk_out reached 52.04 %
from a 50.49 % phase, outside the 50 +- 2 % window.

The NAND2 PMOS went to 0.75 um and the first buffer PMOS to 1.45 um. The shift
through gate and buffer is now 0.05 % at tt, 0.35 % at ss_hot and 0.46 % at
ff_cold in the same bench.
