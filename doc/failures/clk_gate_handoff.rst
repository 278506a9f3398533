Clock gate enable handoff a period late
=======================================

The first clock gate passed the slave latch output on as en_next, through a
NOR2 that also applied clr. In a four-phase run of the gate chain at 800 MHz
(clock_path.py gate set-up, schematic, tt) en_next rose 283 ps after ph0 fell,
because of the two clock inverters, the slave transmission gate and the NOR2's
stacked PMOS. The next gate's master closes about 390 ps after ph0 falls, which
left too little time to settle, so each gate opened one period after the one
before it and not a quarter period.

en_next now comes from the master latch, which holds the sampled enable from
the falling edge of its own phase until the next rising edge. The next gate
samples it a quarter period into that hold, with a quarter period of margin
either side at any corner. The clear moved into NAND2 gates with clrb, so the
PMOS stacks are gone. The enable now steps through the four phases a quarter
period apart when it opens and when it closes.
