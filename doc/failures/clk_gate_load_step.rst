Opening the clock gates slowed the ring
=======================================

In the loop bench at tt the retimed divider period went from 9961 ps to
10042 ps in the reference cycle in which clk_out0 started (loop bench,
schematic, tt, clean-clone CI run), and the same turn came at ss_hot. A
direct run of agrquad_analog at band 5, fine 512 with gate_en raised at 20 ns
showed it on its own: the DCO period rose by 0.70 % at tt, 0.58 % at ss_hot
and 0.88 % at ff_cold when the gates opened (development deck, schematic).

Cause. The ring node drove the gate's NAND directly. With enabled low the
NAND's output stays high, so its input devices see no Miller charge. Once the
gate opens, gclkb swings and the input sees the NAND's gate-drain charge
doubled. The ring node's load therefore rose by most of a percent, and every
gate opening after lock (cold start, standby exit, holdover recovery) threw
the loop 100 to 200 ps off.

First attempt, not kept. The output was made NOR(ckb, sb), so that the ring
node saw only the ckb inverter. The load step fell to -0.011 % at tt, but the
series PMOS of the NOR made the duty depend on the corner: with the NMOS and
the ckb inverter sized for 50.3 % at ff_cold the output fell to 47.8 % at
ss_hot, a shift of 2.5 % through gate and buffer (clock_path bench, path,
schematic).

Fix. The NAND and its output inverter stay as they were, and the NAND takes
ckd, two inverters after the ring node, in place of clk. The ring node now
drives only the 0.42/0.6 um ckb inverter, whose own load is the ckd inverter
alone, so nothing it sees changes when the gate opens. The latches moved to
ckd2 and ckb2, two inverters after ckd, which keeps the old rule that enabled
changes only while the NAND's clock input is low. Every edge still passes
one NMOS and one PMOS transition in each pair of stages, so the duty holds
over the corners.

The same deck now gives a period change of 0.0066 % at tt, 0.018 % at
ss_hot and 0.019 % at ff_cold. The clock_path bench (gate, clear, path and
load, schematic) meets every target at ss_hot and ff_cold: duty 49.4 to
50.5 %, duty shift through gate and buffer 0.87 % at ss_hot and 0.17 % at
ff_cold, shortest gate pulse 49.7 % and 49.3 %. The gate delay rose to
215 ps at ss_hot and 123 ps at ff_cold. It is the same on all four phases,
so the phase spacing does not move.
