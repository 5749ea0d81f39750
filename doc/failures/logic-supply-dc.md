# mv_logic_supply: vlogic afloat under a low rail

## What failed

In the clean-clone CI run at 7eafcd8, the start-up bench's slow-ramp case, which starts at its operating point with the input at 2.3 V, found no DC solution at ss_cold: gmin and source stepping failed and ngspice fell back to a transient operating point. At ff_hot only source stepping converged. Neither happened before the 1/3 mode.

## Cause

In the 2/3 mode vlogic is joined to the rail by pfets, which are off while the rail is below their threshold. The parked native pass devices then lifted vlogic to about 0.5 V on their leakage, and the controller's kit cells, half-powered, had no clear DC state. In the real circuit this only leaves the controller, held in reset, on a few hundred mV until the rescue switch lifts the rail.

## Fix

An nfet (W = 1 um) beside the pfets, with its gate on the switch latch, ties vlogic to the rail at low rail voltages, so vlogic follows the rail from 0 V in the 2/3 mode as the rail did before. The logic-supply rows are unchanged (run q8), and the slow-ramp case's operating point converges in gmin stepping at ss_cold (run op1).
