# mv_logic_supply: loop overshoot, wake and offset

## What failed

- The regulator's loop overshot by 25 to 28 % at 6 uA (tt, ff_hot).
- With the compensation capacitor in and the pass gate parked at VSS in the 2/3 mode, the regulator took about 10 us to wake after a change to the 1/3 mode at ss_cold, and vlogic fell to 1.21 V when transfers resumed.
- Parking the gate at vlogic with the divider string opened left an offset on the upper divider capacitor, so at wake the amplifier railed and vlogic reached 2.8 V.
- Over 10 mismatch samples vlogic spread with a sigma of 31 mV, from the 1 um² mirror and the single replica.

## Fix

A 0.1 pF MIM on the pass gate (overshoot 6 to 10 %). The gate is parked at vlogic and the replica's drain is opened instead of the string, which rests at VSS. The input pair is W/L 4/4, the mirror 2/4, and the replica is two devices, which gave a sigma of about 10 to 15 mV over 10 samples a corner.

## Run

`signoff sim signoff/maevolt.toml logic_supply --corner tt,ss_cold,ff_hot`: overshoot 7.3, 6.0 and 9.7 % (row logic_supply_overshoot), vlogic 1.573 to 1.769 V over 16 transfers of 2 pC.
