# mv_logic_supply: handing vlogic to the rail

## What failed

- When the strap fell, the switch from the rail closed at once, and vlogic would have been pulled from 1.68 V to a 0.90 V rail.
- The rail detector that was added for this fired at once when it was enabled with a 1.3 V rail, because its divider, switched at its bottom, rested at the rail.
- The detector's bias string charged up from VIN after every close, about 90 nA for some microseconds.
- The nfet that parks the pass gate on vlogic barely conducted at ss_cold, so 36 nA leaked from VIN in the 2/3 mode.

## Fix

A latch that the strap clears and a rail detector (1.50 V against VREF) sets closes the switch only once the rail is up, and the regulator holds vlogic until then. The detector's divider and its bias string are switched at their top, so they rest at VSS. The pass gate is parked by a pfet with its well on the gate node.

## Run

`signoff sim signoff/maevolt.toml logic_supply --corner tt,ss_cold,ff_hot`: through a change to the 2/3 mode with the rail at 0.90 V vlogic stays between 1.544 and 1.769 V, and the input current in the 2/3 mode is 1.8 to 19 nA (rows logic_supply_to_two_low, logic_supply_to_two_high and logic_supply_idle).
