# En-low state of the limiter's npn

The extraction of a drawn npn13G2 gives it only nx, so the limiter's 40 units would run
with the kit's self-heating once the bias block is drawn. With en low their emitter switch
was open and the pass device held `load_gate` at vdd, so the units floated at leakage with
the base near vdd. With self-heating on, the enable bench stopped with a time step too
small at ff, 1.08 V, 70 C (wcs) at the en edge and at ss, 1.32 V, 70 C (bcs) at 62 us.

## The en-low state

The emitters now sit on vss, a PMOS switch opens the resistor's top and an NMOS holds the
base at vss while en is low, so every unit sits at zero bias. The switch is 1 um wide,
because at 4 um the shutdown current read 88.2 nA at fast_hot and 70 C. At 1 um it reads
82.6 nA there, against 66.9 nA before the change. With the units at the kit's default self-heating, the enable bench of the
crossings ran to its end at both crossings that had stopped:

| Crossing | Error (C) | Settling (us) | Supply current (uA) | Shutdown current (nA) |
|---|---|---|---|---|
| ff, 1.08 V, 70 C, wcs | 3.37 | 13.9 | 37.3 | 76.0 |
| ss, 1.32 V, 70 C, bcs | 0.59 | 13.1 | 42.8 | 16.2 |

## Self-heating kept off at first

With the kit's default self-heating on the limiter's units, the operating point of the
limiter bench at slow_cold and 70 C stalled in gmin stepping after NaN in the thermal
limiter and was stopped after 8 minutes. The same deck with `selft=0` on those units, and
no other change, converged and the bench finished in under 3 minutes. In a mismatch run at
seed 1001 on the extracted core, sample 8 stalled the same way and was stopped after
7 minutes, and sample 41 after about 3 minutes. The units therefore keep `selft=0`,
and until the operating point converges with self-heating on, a drawn bias block whose
extraction drops it cannot be simulated at those points.

## Self-heating back on

Once every deck of the enabled macro found its operating point by a transient from rest
(design notes, "Operating points by a transient from rest"), the limiter's units took the
kit's default self-heating again. On commit 4a384d5 the limiter bench at slow_cold and
70 C finished in 3 minutes 5 s with 3.73 mV of headroom, and the enable bench at the two
crossings that had stopped gave the figures of the table above to the last digit shown.
In 200 mismatch samples at each of seeds 1001 and 2002 on the extracted core
(`signoff sim signoff/tsense.toml mismatch --corner typical --samples 200 --seed N` on the
same commit, two runs of two cores each beside four crossing runs), every sample found its
operating point, and each sample's run took 13 to 37 s. They gave 2.120 and 2.298 C.
