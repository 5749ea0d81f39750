# mv_network: steps of the mode against the interlocks

## What failed

Four faults were met while the 1/3 order was added to the network, each in the network's 1/3 bench, which steps the mode inside fire phases both ways with run falling at the same moment.

- A step into the 1/3 mode with run low closed S10 and S6, and t1 reached V_IN + 0.9 V. The signal `hold`, which keeps S10 and S6 closed through a 1/3 fire, counted the 2/3 mode's S1 as a 1/3 fire.
- With the S3 well switched between VIN and VOUT by the mode, a step back to the 2/3 mode inside a 1/3 fire phase forward-biased S3's drain junction by about 1 V.
- With the well's switch to VOUT (W3A) at 2 um, S3's falling gate pulled the well 0.73 to 0.97 V below the rail.
- On a step back to the 2/3 mode inside a 1/3 fire phase S2 closed for about 1 ns, because its driver's enable was released while S1's sense was still high.

## Fix

`hold` also senses S6P, and S9 and S7 wait for S1 itself to be seen off. The S3 well is charged to the peak of b1 through W3B and joined to VOUT through W3A (40 um) only in the 2/3 mode, with W3A's gate turning on about 40 ns late, so a step back finds b1 low. S2 follows the S3 and S4 gate alone through a sense of its own.

## Run

`signoff sim signoff/maevolt.toml network_third --corner tt`: through the mode steps every node stays between -0.050 V and V_IN + 0.147 V on the extracted network, and the S3 well within 0.26 V of the higher of b1 and VOUT.
