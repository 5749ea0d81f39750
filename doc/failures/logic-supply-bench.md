# logic_supply bench: run time and a metastable start

## What failed

The first logic-supply bench ran the controller itself and took more than 3 CPU-minutes a run, and its step-response cases failed to find an operating point. Once the controller was replaced, the operating point left the supply's switch latch metastable in 2 of 10 mismatch samples, which gave a drop of 365 mV.

## Fix

The controller is modelled as steps of 2 pC at up to 7 M a second, and every case of the bench starts in the 1/3 mode and steps the strap, so the latch is set by the circuit rather than by the operating point. The whole-circuit benches preset the latch (`closed`) in the 2/3 mode. The bench takes 9 to 10 CPU-seconds a corner.
