# Controller: bare delay chain over the CPU budget

## What failed

With T_p = 40 cells and T_r = 120 cells of bare delay cells, the controller held about 1,000 of the circuit's 1,400 transistors. The regulation bench took 18 to 25 s of CPU a transfer at 100 uA, so 24 transfers needed about 8 minutes against 3. The controller alone took 14 s a transfer.

## Cause

Every cell of the chain is evaluated at every time point, and each fire sends one fast edge through 120 cells, so a transfer costs several hundred short time steps on the whole circuit.

## Fix

Each stage is now mv_delay_stage, a clkdlybuf4s50_1 loaded with a 100 fF MIM capacitor. The stage takes about 1.2 ns at tt, so T_p needs 15 stages and T_r 45. The controller alone fell to about 1.5 s a transfer. The load costs about 4 pJ a transfer more than the bare chain. KLU as the linear solver took another factor of two off the controller.

## Run

`benches/regulation.sp` at tt and 100 uA, and a controller-only deck with `below` held high, each with ngspice's `rusage`.
