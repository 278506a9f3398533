Loss-of-reference watchdog aliasing in the band search
======================================================

The first watchdog synchronised a flop that toggled on every reference edge
into the divider domain and called the reference lost after four divider
periods with no change. During the band search the ring runs far from the
target, and at band 31 at tt it ran near 280 MHz, so the divider ran at
35 MHz. A divider clock slower than half the reference sees the toggle at the
same level on every edge, and the watchdog raised ref_lost with the reference
present. The hold flop then took the sequencer to its recovery and back to a
cold start, again and again (logic bench, no_band and registers cases, which
never left the band search).

The reference now advances a 3-bit Gray count, and the watchdog looks for any
change of the synchronised count. Between divider edges there are fewer than
eight reference edges at every band the search runs, so the count cannot
alias.
