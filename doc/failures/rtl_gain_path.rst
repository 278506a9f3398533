Gain arithmetic in the candidate path
=====================================

The first loop_filter formed Kp e2/2 and Ki e2/2 for every candidate from the
register values in the same cycle: barrel shift of the mantissa, multiply by
the lock point, odd multiples and then the add to the integrator. Synthesis
left the constant multiplies as generic multipliers (11,800 generic cells for
the filter), and the early timing run (Yosys and ABC on the ss_100C_1v60
Liberty, OpenSTA at 10 ns with a 5 % late derate, no placement) gave 34 ns from
a gain register to the fine register and 12.2 ns from the integrator.

Each gain is now registered as h = gain/2, 3h, h (1 - 2L) and h (17 - 2L), with
the products formed on the 6-bit mantissa before the shift. Every candidate is
the integrator plus at most two registered terms, and the gains take effect one
cycle after they are written. The worst path from the integrator to the fine
register fell to 10.8 ns in the same run, before any gate sizing. That is still
1.1 ns short, and it grows to 18 ns when the adders are mapped as ripple chains
of full-adder cells, so the flow must keep log-depth adders.
