# Divider: keeper fighting the reset synchroniser

qb shared charge with the stack node below it when y precharged (0.70 V fell to 0.56 V). A plain
keeper of one fin at l=42n then overpowered the three-high NMOS stack and froze the reset
synchroniser.

Fix: a keeper gated by the clock, on only while the clock is low.
