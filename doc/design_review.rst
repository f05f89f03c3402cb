Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (found by reading, nothing simulated by the reviewers). Each is
entered here in the project's words; its state and the row that holds it are in the project's review
table, ids S1 and S2.

S1. Two self-biased loops, one start-up
---------------------------------------

A compensated reference that adds a self-biased VGS/R branch to the beta-multiplier core has two loops, and
each has a stable state with no current. A start-up that senses and injects into the core alone leaves the
VGS/R branch free to stay dead; a 1 us supply ramp can kick it alive through its mirror node's capacitance,
so benches that only use the fast ramp would pass while a slow ramp (10 ms, picoamperes of displacement
current) leaves it off, with the tail short by the branch's share. Rule for the reference (step 4): each
self-biased loop gets its own start-up sensing and injection, and the ``bias`` bench also releases each loop
from zero current at full supply and prints the worse tail error. Not built yet: the block has the plain
resistor-fed stand-in, which has no zero state.

S2. A refusal confirmed at the wrong design
-------------------------------------------

Sizing fixes the smallest L whose gain is reachable; if that L needs a very wide pair, its capacitance can
fail UGB and the specification is refused although a longer L meets all three figures. Confirming the
refusal by simulating the widest pair the tables allow picks the worst design for UGB (hundreds of pF at the
current-density floor), so almost every false UGB refusal would count as confirmed and leave the 90%
denominator. Rule for sizing and the grid (step 3): try every grid L before refusing; confirm a refusal only
when a search over L and pair and load widths at the full tail current finds no design meeting all three
figures, and simulate the nearest candidates. Not built yet: sizing and the grid come in step 3.
