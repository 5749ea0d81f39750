# Controller: a reset against a fire already on its way

## What failed

With the 2-bit lap count the ring runs about 2 % faster, and in the logic bench a directed reset 3 stage delays after a crossing fell 3 ps before a fire that was already on its way, so the bench saw a fire during reset (2 misses). A faster pulse decode only moved the race to one of the random resets.

## Fix

Both fire outputs are and2_2 cells gated by rst_n, in place of buf_2, so no fire leaves the controller while rst_n is low. See the controller note.

## Run

The logic bench (`make logic-bench`, row logic_bench): 0 failures.
