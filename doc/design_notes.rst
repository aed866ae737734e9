Design notes
============

These notes keep the corner table behind the bank and the first two search targets, the measured CPU time of the whole-circuit benches, and each design failure met on the way with its cause and fix. Every figure names the run that made it. All come from the schematic, because the core is not drawn yet.

Corner table
------------

The first search decisions compare a 16-cycle count of div, so a count is f times 25 ns and the threshold of 45 counts stands for 1.80 GHz. The targets of decisions 1 and 2 are never above 46 counts (1.84 GHz), so the later steps (3, 2, 1, 1) can still reach the right code from either side. Code 16 is placed above 1.80 GHz at typical so that it clears the threshold by at least 1% at every corner, and the code after decision 1 (8 or 24) clears it too.

CORNER_TABLE

Whole-circuit CPU time
----------------------

CPU_TIME

Design failures
---------------

FAILURES
