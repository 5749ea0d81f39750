Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown on a concrete failing
case, and the fix is part of the first transistor-level cut. The last column names the test or run that
covers the finding and says whether it has run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Edge-triggered firing never starts after a cold start, because `below` is already high when reset
       is released. The rail then cycles on the rescue switch at about 46 % efficiency.
     - blocker
     - The controller fires whenever `below` is high and it is armed, leaves reset armed, and is disarmed
       for T_r after each fire.
     - STATUS_DR1
   * - DR2
     - With T_r = 2 T_p the comparator releases `below` after re-arm at ff_hot, so two transfers fire on
       one crossing and the ripple at 200 uA reaches 56 to 66 mV.
     - blocker
     - T_r = 3 T_p from the same delay chain, the rule t_ctrl + t_cross + t_rec + 5 ns <= T_r at every
       corner, and C_f = 20 pF.
     - STATUS_DR2
   * - DR3
     - The divider tap lags the rail (327 kOhm against the tap's own capacitance), so several transfers
       fire on one crossing.
     - major
     - Units 0.35 um wide and a MIM capacitor from the rail to each tap, sized to the resistive ratio.
     - STATUS_DR3
   * - DR4
     - nfets for S3 to S5 have too little gate drive at ss_cold, and the networks deliver almost nothing.
     - blocker
     - S3, S4 and S5 are pfets with the gate driven to 0, sized for 90 % settling within T_p.
     - STATUS_DR4
   * - DR5
     - The start latch can set before the comparators can decide, so the rail follows VIN or the
       controller is never reset.
     - major
     - `vin_ok` is asserted only once both comparators can decide, with hysteresis, and it gates the rescue
       enable and the latch set.
     - STATUS_DR5
   * - DR6
     - Gate drive and controller energy were under-counted, so the efficiency budget was optimistic.
     - minor
     - Budget re-made at 10 pJ and 3 pJ a transfer (59.7 % against 55 %).
     - STATUS_DR6
   * - DR7
     - The longest run and the whole CI were over their CPU budget with long fixed windows.
     - major
     - Windows bounded by counts of transfers, with .ic presets, 8 transfers of warm-up and 16 measured.
     - STATUS_DR7
