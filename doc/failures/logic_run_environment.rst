Logic simulations that passed only outside pytest
=================================================

The first relock test under pytest failed twice on a run that gave the right
figures when called from a script.

Each case of the logic bench ends by cancelling the plant's task. The task
waits in a ``First`` of a timer and an event, and cocotb 2.1 reports a task
cancelled there as one that kept running, so the simulation's one test ends
in FAIL. The logic bench reads only its JSON output and never saw it, but
under pytest the runner exits on a failed test. The plant now has a
``stop()`` that ends its loop at the next wake, and the relock run stops it
so and waits for it. The logic cases still cancel as before.

The runner then lays the calling process's environment over the run's own
variables. The logic bench's tests set ``LOGIC_OUT`` for their imports, so
in a whole pytest session the relock simulation wrote its output to that file
and the run found none. ``logic.run`` now takes such names out of the
environment for the length of the run and puts them back after it.
