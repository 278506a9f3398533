Holdover case missed its planted fault by chance
================================================

The clean-clone CI run of a68c676 did not catch the planted holdover fault
(tests/faults/holdover_live_code.patch, which ties off the holdover load so
that the fine register keeps the loop's live code): logic.failures stayed 0
on the patched copy. The holdover_return case stopped the reference at the
next falling edge of clk_ref in lock and compared the held code with the
integrator's rounding. Once the plant carried the DAC's carry steps, the
loop code at those four edges equalled the rounded integrator each time, so
the held live code could not be told from the right one.

The case now waits, up to 64 reference cycles, for a falling edge at which
the loop code differs from the integrator's rounding, and stops the
reference there. It fails if no such edge comes. On the same commit with
this change the case passes on the controller and fails on the patched copy
at all four losses (holdover code 450 against 449, the ring at 800.24 MHz
against 799.92 MHz for the held code), in development runs of the logic
bench with LOGIC_ONLY=holdover_return.
