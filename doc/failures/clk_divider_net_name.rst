Divider select net joined to a flop node
========================================

The first divider divided by 8 instead of 6 at 2.0 GHz (clock_path.py ratio
bench, schematic, tt and ff_cold), while every other ratio and every ratio at
300 MHz was right. The select inverter output and the internal node of the last
flop's third stage carried the same label, so label connectivity joined them.
With n_sel = 01 the short-chain transmission gate and the flop node fought, and
d1 sat near 0.8 V, which flop 1 read by chance at low clock rates.

The select nets were renamed (short and odd) so no label is shared with a flop
node, and the netlist was checked device by device. The ratio bench then gave 5
to 8 at every corner and both clock ends.
