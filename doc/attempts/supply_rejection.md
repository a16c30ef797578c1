# Supply rejection in regulation

The aim is 0.4 mV/V of output between 1.14 and 1.32 V at typical and 37 C, where the
limiter regulates. The circuit before these attempts gave 1.25 mV/V (111.640 mV at
1.14 V, 111.865 mV at 1.32 V, supply bench at typical), with `itail` moving 4.8 %/V.
Every figure below is the slope of the supply sweep between 1.14 and 1.32 V at typical
and 37 C on the schematic of both blocks.

## Attempt 1: cascoded mirror outputs

PMOS cascodes (L = 1 um, one 5 um finger for each mirror unit) under the reference's ptat,
cascode and `itail` outputs, with their gates on a long PMOS diode fed from one dense
unit. The slope fell to 0.64 mV/V and `itail` still moved 1.8 %/V. A run with the
reference's PMOS held on a fixed supply showed that the rest does not come from the
PMOS outputs. The diode branch carries the sparse device's current, and the drain of
the NMOS shield above it sits one vsg below vdd, so it follows the supply.

## Attempt 2: a longer NMOS shield

The shield above the sparse device at the same W/L and larger area lowers the part that
reaches the sparse drain.

| Shield | Slope (mV/V) |
|---|---|
| 30 um x 12.5 um (as first built) | 0.64 |
| 60 um x 25 um | 0.59 |
| 120 um x 50 um | 0.56 |
| 120 um x 12.5 um | 0.64 |

The 60 um x 25 um shield is kept. With the cascoded outputs, the cascode bias set for
0.13 V of margin at slow and 1.08 V, and `itail` widened by 3 % back to 1.957 uA, the
circuit gives 0.59 mV/V. A run in which the shield's drain was held on a fixed voltage
and its current copied into the diode node by a controlled source (a test of the cause,
not a circuit) gave 0.40 mV/V, so the remaining 0.19 mV/V above the aim comes from that
drain.

## Attempt 3: a second NMOS shield

A second NMOS shield stacked above the first, its gate on a stack of two NMOS diodes fed
from one shielded mirror unit, would hold the first shield's drain. The operating point
of the supply sweep at 1.14 V did not converge from the guesses, `itail` fell to 1.75 uA,
and at slow, 1.08 V the stack needs more than the supply. It was not kept.

## Best figure

0.59 mV/V in regulation at typical and 37 C, against 1.25 mV/V before.
