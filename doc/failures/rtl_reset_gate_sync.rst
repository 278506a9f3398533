Ring clamped with a gate open under reset
=========================================

The ring register keeps the ring running while the synchronised gate_st
reports a gate open. Its synchroniser was reset to 0 with the rest of the
reference domain, so under reset the register saw the gates closed and
clamped the ring on the next reference edge while gate_st was still high
(logic bench, resets case: ring clamped with a gate open, reset in lock).

The synchroniser now resets to 1. Under reset the ring stops only through
the asynchronous clamp, which acts once gate_st itself reports every gate
closed.
