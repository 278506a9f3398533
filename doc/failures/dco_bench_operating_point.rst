Bench runs stalled at the operating point
=========================================

Once the real cells replaced the stand-in loads, band-map runs started from a
saved ring state spent minutes in gmin and source stepping (dco bench,
schematic, tt). The saved state was taken at a rising ph0 crossing, so ph0 sat
at mid supply while the operating point was solved, and the divider and retimer
it clocks had no clean state. Plate voltages of the band bank in the same state
also fought switches that a later band code had closed.

The state is now taken where ph0 is lowest, just before it rises, and holds
only the ring and tail nodes. At tt the operating point then converges in about
110 iterations, as it does from the clamp state. At ff_cold the tdc cell needs
gmin stepping in every run whatever the ring state, so the decks set rshunt to
1 Tohm, which brings that from about 1500 to about 650 iterations a run.
