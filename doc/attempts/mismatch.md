# Mismatch row attempts

The mismatch row holds the sigma of the output at 37 C over its 30 fixed seeds below 3 C. The
target of these attempts is at most 2.4 C over 400 samples pooled from seeds 1001 and 2002
(`make mismatch-spread`), aimed at 2.2 C. Budgets come from `make mismatch-budget`, 200
samples at seed 3003 with only the named group drawing mismatch. Settling is the output's
settling to 0.1 C after the en edge in one enable sequence at slow_cold and 0 C, from a
scratch deck that saves the inner nodes. Every attempt ran on the schematic. Attempts 1 to
5 had self-heating off in the core's npn, which moves the sigma by under 0.001 C, since
attempt 6 gave 2.2302 and 2.3480 C with it off and 2.2302 and 2.3476 C with it on.

## Starting point

48 against 384 npn instances, the reference at its first size, one sense and four diode units
in the limiter.

| Group | Devices | Sigma (C) |
|---|---|---|
| all | every device | 2.924 |
| npn | both stacks | 2.095 |
| reference | self-cascode reference and itail | 1.492 |
| reference, PMOS | mirror diode, ptat and cascode outputs, itail | 1.132 |
| reference, PTAT pair | dense, sparse and shield | 0.858 |
| reference, self-cascode | top and bottom | 0.675 |
| multiplier | beta multiplier and the ibe1 and ibe8 outputs | 0.385 |
| core MOS | pair, loads, trim, tail mirror, replica, lift | 0.695 |
| limiter | load gate limiter | 1.034 |
| limiter, npn | sense and diodes | 0.964 |
| limiter, MOS | mirrors, sink, reference and pass devices | 0.262 |

The five groups add in quadrature to 2.884 C against 2.924 C measured. The limiter's share was
larger than first thought, because the area mismatch between its one sense unit and its four
diodes moves load_gate by 52 mV sigma, and the output follows load_gate by 7.1 mV per V.

## Attempt 1

64 against 512 npn instances. Every reference device at the same W/L in larger units at the
same current: the PMOS mirror units at 12.5 x 12.5 um, the PTAT pair at L = 25 um with twice
the width, the self-cascode devices as two by two units of 5.72 x 25 um.

Settling 36.6 us against the row's 20 us. The gate lines of the reference carry 4 to 6 times
the capacitance at the same current. Not pursued, and mismatch not run.

## Attempt 2

As attempt 1 with the PMOS mirror units at 25 x 25 um, so that every reference device is
built of L = 25 um units.

Settling 59.5 us. Not pursued.

## Attempt 3

64 against 512 npn instances. Every reference device repeated four times in parallel at its
first length, at four times the current (itail stays at 5 units against a diode of 4). The
reference draws 6 uA more.

Settling 11.0 us. Reference group 0.798 C. All devices 2.628 C at seed 3003.

## Attempt 4

Attempt 3 with the limiter's sense device and each of its four diodes built of four units,
and its resistor from 470 to 507 kOhm to keep load_gate where it was.

Settling 11.1 us, limiter ringing 0.02 % at typical. All devices 2.340 C at seed 3003.

## Attempt 5

Attempt 4 with ibe1 and ibe8 at 75 um x 20 um, four times their area at the same W/L.

Settling 9.3 us. `make mismatch-spread` gave 2.403 C at seed 1001 and 2.417 C at seed 2002,
2.414 C pooled over 400 samples, which misses the 2.4 C target. By group at seed 3003: all
2.338, npn 1.934, reference 0.799, multiplier 0.329, core MOS 0.695, limiter 0.663 C.

## Attempt 6

Attempt 5 with every reference device six copies of its first size at six times the
current (14 uA with itail, 4 uA more than attempt 5), the limiter's sense device and each
diode eight units, and its resistor at 526 kOhm.

Settling 10.0 us, supply current 35.5 uA at typical and 37 C, limiter ringing 0.02 % at
typical. `make mismatch-spread` gave 2.230 C at seed 1001 and 2.348 C at seed 2002, 2.287 C
pooled over 400 samples, which meets the 2.4 C target but not the 2.2 C aim. By group at
seed 3003: all 2.445, npn 1.934, reference 0.660, multiplier 0.338, core MOS 0.695, limiter
0.537 C. This is the circuit as built.
