Design
======

The macro turns delta-VBE of two npn13G2 stacks into a differential output of about
0.360 mV/C x (T + 273.15), whose fitted line at each corner the datasheet gives. The one-unit stack is 64 separate npn13G2 instances and the
eight-unit stack 512, in rows of eight, and both carry 3 uA from a PMOS mirror. Both
emitters return to vss through one shared rhigh resistor. An NMOS pair with diode
loads of the same length (L = 25 um) amplifies delta-VBE by a large-signal ratio of
about 1.97, and the loads drive the ADC's sampling capacitors. The circuit has two
blocks, ``tsense_bias`` and ``tsense_core``, joined at the top level ``tsense``. The top
level is drawn whole from the two blocks' layouts with six straps and nine pins, and is
signed off after extraction of the whole macro in a configuration of its own (layout
description).

Bias block
----------

A beta multiplier sets the npn current. Its NMOS pair has a width ratio of 8 at
L = 2 um, with a 32 kOhm rhigh resistor under the wide side, and runs at 2 uA a
branch. A cascode holds the wide device's drain near 0.23 V, so the current does not
follow vdd. Its PMOS mirror (L = 10 um) gives ``ibe1`` and ``ibe8`` at 3 uA each through
output devices of 75 um x 20 um, long and large so that the two currents match. The
start-up pulls the PMOS gate toward vss through a weak kick device until a sense device
on the NMOS gate sees the loop current, and it leaves no zero-current DC solution.

The tail current comes from a MOS-only self-cascode reference of the pair's own device
type. Its self-cascode pair has L = 25 um like the input pair, so ``itail`` (2 uA)
tracks n mu Cox UT^2 (W/L) and the pair's inversion level holds over temperature and
process. A PTAT pair at a density ratio of 16 sets the voltage across the lower device,
and a shield device holds the sparse device's drain at 0.24 to 0.30 V so that its
current does not follow the supply. Every device of the reference is six copies of its
first size, run at six times the first current (2.4 uA in the PMOS diode), which cuts
its mismatch at the same settling. ``itail`` takes 5 PMOS units against the diode's 6.
The reference has its own static start-up.

The reference's three PMOS mirror outputs, its PTAT and self-cascode branches and
``itail``, each sit under a PMOS cascode of L = 1 um with one 5 um finger for each mirror
unit. Without them the mirrors' output conductance moved ``itail`` by 5 %/V and the output
by 1.25 mV/V in regulation. The cascodes share one gate, set by a PMOS diode of
2 um x 12 um that one dense unit of the PTAT pair feeds with 0.8 uA, which leaves each
mirror about 0.13 V and each cascode at least 0.12 V above saturation at slow and 1.08 V.
``itail``'s mirror is 3 % wider to keep 2 uA at its lower drain voltage. The NMOS shield
above the sparse device is 60 um x 25 um. What remains of the supply dependence, about
0.59 mV/V of output in regulation at typical and 37 C, comes mostly from that shield's
drain, which sits one VSG below vdd (the attempts record "Supply rejection in
regulation").

With ``en`` low, clamps pull every mirror gate to its rail, the multiplier resistor's
foot is opened and the start-up branches are off, so the macro draws only leakage. The
limiter's resistor is opened at its top by a PMOS switch and the npn bases are held at
vss, with the npn emitters on vss, so every limiter npn sits at zero bias with ``en`` low
while the pass device holds ``load_gate`` at vdd.

The load gate limiter holds ``load_gate``, which feeds the gates and drains of the diode
loads and trim fingers, about 0.5 V above one VBE instead of at vdd. A PMOS pass device
from vdd carries the 10 uA of the loads. An rhigh resistor of 526 kOhm at 37 C from
``load_gate`` feeds four npn diodes and the base of a sense npn, whose collector current
is compared with a 0.25 uA sink taken from the beta multiplier. The sense device and
each diode are eight npn13G2 units, because with one unit each their area mismatch
spread ``load_gate`` by 52 mV sigma. The loop settles where the sense current equals the
sink, so each diode carries the sink current too and the resistor carries four times it.
The sink follows the beta multiplier's PTAT current, so ``load_gate`` rises with
temperature, which keeps the one-unit pair device's margin when vbe1 falls. A MIM
capacitor from the pass device's gate to ``load_gate`` sets the dominant pole. At slow
and 1.08 V the pass device is fully on and ``load_gate`` sits at vdd.

Core
----

The one-unit and eight-unit nodes drive a pair of 240 um x 25 um in 40 fingers, which
runs in weak to moderate inversion so that the loads need less overdrive for the gain.
The shared emitter resistor (6.7 kOhm) lifts both stacks by 34 to 43 mV over the
corners. A larger lift would cost the one-unit pair device its margin at slow and cold.

Each load is a 15.93 um x 25 um device in 2 fingers plus trim fingers of 1, 2, 4 and 8
units of 0.5 um. A high trim bit turns its fingers off on both sides, so each step up
raises the gain by 0.75 to 1.1 %. Code 1000 leaves 3.5 um of trim on each side and gives
111.7 mV at 37 C typical.

The tail is a mirror of ``itail`` at 1 : 5 in fingers of 4 um. Its input device sits
under a replica of 96 um x 25 um in 16 fingers, driven from ``ibe1``, so that the input
sees nearly the tail node's voltage. The replica runs in triode because its gate sits
above the tail node. The mirror's drain sits within 19 mV of the tail node at slow and
55 to 90 mV below it at fast, and the tail carries 8.7 to 10.7 uA over the corners.

Both blocks are drawn (see the layout description) and simulated from their extraction.
The core carries 1.9 pF of wiring on each npn node, and the bias block 3.4 pF in all, most
of it on the gate lines of its interdigitated rows (883 fF on ``ptat_gate``). The bias
block's schematic no longer carries the wire estimates of 20 to 40 fF that it had while it
was simulated.

Every npn13G2 runs with the kit's self-heating, as the extraction gives it to drawn
units. It heats the limiter's units by about 3 mK. The en-low state holds them at zero
bias, so the enable bench runs to its end at the two crossings where it once stopped (the
attempts record "En-low state of the limiter's npn").
Every deck that runs the enabled macro at fixed conditions finds its operating point by
a transient of 40 us from rest, with no guesses, because Newton from guesses met NaN in
the npn thermal limiter and gmin stepping then stalled. The sweep decks start from
guesses on every loop node and on both npn nodes, and so do the noise decks, whose
analysis read too much noise after a transient operating point (design notes,
"Operating points by a transient from rest").

Headroom
--------

The table gives VDS - VDSAT in mV for each saturated device of the core at trim codes
0000, 1000 and 1111, from ``make headroom`` (bench headroom, schematic). The limit is
3 UT at slow and 1.08 V, 70.6 mV at 0 C and 88.7 mV at 70 C. The one-unit side carries
most of the tail current, so its pair device is the tightest at slow and cold. At fast and
70 C the tail mirror keeps 88.3 mV, 0.4 mV under 3 UT, where the plan set no limit. The
gain rows hold there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Trim
     - Pair, one unit
     - Pair, eight units
     - Load, one unit
     - Load, eight units
     - Tail
     - Tail mirror
   * - slow_cold
     - 0 C
     - 0000
     - 119
     - 222
     - 269
     - 237
     - 195
     - 180
   * - slow_cold
     - 0 C
     - 1000
     - 107
     - 216
     - 272
     - 239
     - 195
     - 180
   * - slow_cold
     - 0 C
     - 1111
     - 94
     - 209
     - 276
     - 242
     - 195
     - 180
   * - slow_cold
     - 70 C
     - 0000
     - 141
     - 270
     - 223
     - 183
     - 96
     - 100
   * - slow_cold
     - 70 C
     - 1000
     - 124
     - 261
     - 228
     - 187
     - 96
     - 100
   * - slow_cold
     - 70 C
     - 1111
     - 105
     - 251
     - 234
     - 191
     - 96
     - 100
   * - fast_hot
     - 0 C
     - 0000
     - 167
     - 272
     - 228
     - 196
     - 234
     - 149
   * - fast_hot
     - 0 C
     - 1000
     - 151
     - 263
     - 233
     - 200
     - 234
     - 149
   * - fast_hot
     - 0 C
     - 1111
     - 133
     - 253
     - 238
     - 204
     - 234
     - 149
   * - fast_hot
     - 70 C
     - 0000
     - 228
     - 361
     - 187
     - 146
     - 137
     - 88
   * - fast_hot
     - 70 C
     - 1000
     - 208
     - 348
     - 193
     - 151
     - 136
     - 88
   * - fast_hot
     - 70 C
     - 1111
     - 184
     - 335
     - 199
     - 157
     - 136
     - 88

Crossings
---------

``make -j 8 crossings`` runs the gain, headroom, sense, supply, limiter and enable benches
once at each crossing of the specification's ranges, outside CI. The crossings are ss
and ff, each at 1.08 and 1.32 V and at 0 and 70 C, with res, cap and hbt at the process's
own extreme (wcs with ss, bcs with ff) and at the opposite one. They are the corners of
the scratch configuration ``benches/crossings.toml``, which adds them to
``signoff/tsense.toml``, and each run takes its corner's temperature. The headroom bench
runs on the schematic, every other bench on both extracted blocks. The sense bench sweeps
its own temperature and the supply bench its own supply, so their runs at 0 and 70 C
agree, and so do the supply bench's runs at 1.08 and 1.32 V. The target prints one line
a run with its figures and the verdicts of the rows that hold at every corner, and fails
on any run that gives no figures.

The table gives the figures of ``make -j 8 crossings`` on commit e277ef7, with both
blocks drawn and extracted. Of the 96 runs, 94 gave their figures. The supply bench at
ff, 70 C, bcs found no operating point within its 8 minutes, at both supplies of that
crossing (design notes, "Supply sweep without an operating point at ff and 70 C"). In a
scratch run with no bound it read 2.31 C there, and the case is in the pending list.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error (%)
     - Pair margin, one unit (mV)
     - Tail mirror margin (mV)
     - Nonlinearity (C)
     - Supply shift (C)
     - Limiter overshoot (%)
     - Limiter headroom (mV)
     - Error after enable (C)
     - Settling (us)
     - Supply current (uA)
     - Shutdown current (nA)
   * - ss, 1.08 V, 0 C, wcs
     - -1.09
     - 107
     - 180
     - 0.112
     - 0.48
     - 0.51
     - 4
     - 4.44
     - 13.3
     - 28.8
     - 1.38
   * - ss, 1.08 V, 0 C, bcs
     - -1.08
     - 106
     - 181
     - 0.113
     - 0.63
     - 0.00019
     - 4
     - 4.48
     - 14.8
     - 34.1
     - 1.32
   * - ss, 1.08 V, 70 C, wcs
     - -1.28
     - 123
     - 99
     - 0.112
     - 1.31
     - 1.5e-05
     - 4
     - 2.16
     - 16.8
     - 34.2
     - 15.4
   * - ss, 1.08 V, 70 C, bcs
     - -1.28
     - 119
     - 102
     - 0.113
     - 1.66
     - 1.1e-05
     - 4
     - 2.25
     - 16.6
     - 42.2
     - 15.4
   * - ss, 1.32 V, 0 C, wcs
     - -0.91
     - 118
     - 180
     - 0.141
     - 0.48
     - 0.15
     - 232
     - 3.96
     - 14.2
     - 29.1
     - 1.59
   * - ss, 1.32 V, 0 C, bcs
     - -0.86
     - 124
     - 181
     - 0.151
     - 0.63
     - 1.9
     - 223
     - 3.85
     - 11.1
     - 34.5
     - 1.54
   * - ss, 1.32 V, 70 C, wcs
     - -0.92
     - 169
     - 99
     - 0.141
     - 1.31
     - 0.35
     - 192
     - 0.85
     - 13.9
     - 34.5
     - 16.2
   * - ss, 1.32 V, 70 C, bcs
     - -0.82
     - 180
     - 102
     - 0.151
     - 1.66
     - 2.3
     - 175
     - 0.58
     - 13.9
     - 42.8
     - 16.2
   * - ff, 1.08 V, 0 C, wcs
     - +0.99
     - 106
     - 149
     - 0.123
     - 1.20
     - 5.3e-06
     - 2
     - 0.35
     - 17.2
     - 32.3
     - 6.74
   * - ff, 1.08 V, 0 C, bcs
     - +0.99
     - 104
     - 149
     - 0.125
     - 1.25
     - 4.8e-05
     - 2
     - 0.43
     - 11.8
     - 37.6
     - 6.72
   * - ff, 1.08 V, 70 C, wcs
     - +0.50
     - 122
     - 87
     - 0.123
     - 2.11
     - 4e-05
     - 3
     - 3.37
     - 14.3
     - 37.3
     - 75.3
   * - ff, 1.08 V, 70 C, bcs
     - +0.50
     - 119
     - 88
     - 0.125
     - none in 8 min
     - 2e-10
     - 3
     - 3.39
     - 15.9
     - 45.4
     - 75.3
   * - ff, 1.32 V, 0 C, wcs
     - +1.40
     - 153
     - 149
     - 0.150
     - 1.20
     - 0.089
     - 191
     - 1.54
     - 16.5
     - 32.7
     - 8.66
   * - ff, 1.32 V, 0 C, bcs
     - +1.41
     - 153
     - 149
     - 0.160
     - 1.25
     - 1.5
     - 188
     - 1.68
     - 11.1
     - 38.1
     - 8.65
   * - ff, 1.32 V, 70 C, wcs
     - +1.06
     - 205
     - 88
     - 0.150
     - 2.11
     - 0.16
     - 151
     - 5.48
     - 13.4
     - 37.7
     - 81
   * - ff, 1.32 V, 70 C, bcs
     - +1.12
     - 209
     - 88
     - 0.160
     - none in 8 min
     - 1.5
     - 142
     - 5.70
     - 14.3
     - 46.1
     - 81.1

Every row that holds at every corner is met at every crossing where its bench ran. The
supply current row holds at the typical corner only, and the largest current at a
crossing is 46.1 uA at ff, 1.32 V, 70 C, bcs. The shutdown current reaches 81.1 nA at ff
and 70 C, under the project's 100 nA. The one-unit pair device keeps at least 104 mV,
above 3 UT at 0 C (70.6 mV). The tail mirror keeps 87.4 to 88.3 mV at ff and 70 C, up to
1.3 mV under 3 UT at 70 C (88.7 mV), a rule that the headroom table applies at slow only,
and the gain rows hold there. Settling is longest at ff, 1.08 V, 0 C, wcs, with 17.2 us,
against 16.2 us with the bias block on its schematic.

At 1.08 V the limiter's pass device is in dropout (2.3 to 4.5 mV of headroom), so the load
step hardly moves ``load_gate`` and the overshoot figure does not exercise the loop
there. At 1.32 V the pass device drops 142 to 232 mV and the worst overshoot is 2.3 %, at
ss, 70 C, bcs, against 0.52 % with the bias block on its schematic. The drawn block puts
74 fF of wiring on the limiter's mirror node and 68 fF on its drive node, where the
schematic carried no estimate.

With the limiter's npn at the kit's self-heating and the en-low state as built, the
enable bench ran to its end at ff, 1.08 V, 70 C, wcs and at ss, 1.32 V, 70 C, bcs, where
it had stopped before (the attempts record "En-low state of the limiter's npn").

Budgets and mismatch
--------------------

The supply current at typical, 1.2 V and 37 C, given in the README's results, divides
as follows: 4 uA in the beta multiplier, 6 uA in the npn stacks, 12 uA in the
self-cascode reference, 2 uA at the tail mirror's input, 10 uA in the pair and about
1.8 uA in the limiter.

The mismatch row is the sigma of the output over 30 fixed-seed samples of the whole
circuit at typical and 37 C, given in the README's results. Beside it,
``make mismatch-spread`` draws 200 samples at each of seeds 1001 and 2002 on the
schematic. They give 2.230 and 2.348 C, and 2.287 C pooled over the 400 samples, against
the target of 2.4 C. The longest operating point of those runs took 6 s. The row's 30
seeds give 2.39 C on the schematic and 2.25 C on the extracted core, where every MOS
finger draws its own mismatch (README's results). On commit 4a384d5, with the limiter's
npn at the kit's self-heating and every operating point from a transient from rest, 200
samples at each of seeds 1001 and 2002 on the extracted core give 2.120 and 2.298 C,
2.21 C pooled, beside the row's 2.25 C. Every one of those 400 samples found
its operating point, each run in 13 to 37 s with the machine's 8 cores loaded.

With both blocks drawn, ``make mismatch-spread`` draws its samples on both extracted
blocks. Seed 1001 (commit de96418) gives 2.106 C and seed 2002 (commit 2919068, whose
layout differs only in the pull-ups' slot width) gives 2.196 C, 2.152 C pooled over the
400 samples, beside the row's 2.47 C on its 30 seeds. Every sample found its
operating point by the transient from rest, each run in 12 to 44 s with the machine's
8 cores loaded.

``make mismatch-budget`` draws 200 samples at seed 3003 with only one device group's
mismatch on (``mm_ok=0`` on every other device, in copies under build/). The first column
is the circuit before this step (48 against 384 npn instances, the reference at its first
size, one sense and four diode units in the limiter), the second the circuit as it
stands.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Before (C)
     - Now (C)
   * - all
     - every device
     - 2.924
     - 2.445
   * - npn
     - both stacks
     - 2.095
     - 1.934
   * - reference
     - self-cascode reference and ``itail``
     - 1.492
     - 0.660
   * - multiplier
     - beta multiplier, ``ibe1`` and ``ibe8`` outputs
     - 0.385
     - 0.338
   * - core MOS
     - pair, loads, trim, tail mirror, replica, lift
     - 0.695
     - 0.695
   * - limiter
     - load gate limiter
     - 1.034
     - 0.537

The groups add in quadrature to 2.884 C before, against 2.924 C for all devices
together, and to 2.250 C now, against 2.445 C. A 200-sample sigma has a standard error
near 5 %, and seed 3003 draws high for this circuit beside the 2.230 and 2.348 C of the
spread. The three seeds together give 2.34 C over 600 samples. The npn stacks set the floor. The kit gives each npn13G2 instance its own area
factor with a sigma of 10 %, so 64 against 512 instances leave about 0.35 mV of
delta-VBE sigma, near 1.9 C at the output.

The reference was sized against its settling and current. The table gives the gate area
of its mirror, PTAT pair and self-cascode devices, the current of the reference and
``itail``, and the output's settling after en in one enable sequence at slow_cold and 0 C
(from a scratch deck that saves the inner nodes, with 64 against 512 npn instances). The
attempts and their figures are kept in ``doc/attempts/mismatch.md``.

.. list-table::
   :header-rows: 1

   * - Reference devices
     - Gate area (um2)
     - Current (uA)
     - Settling (us)
     - Reference group (C)
   * - first size
     - 1243
     - 4
     - 8.7
     - 1.49
   * - larger units, same current, PMOS 12.5 x 12.5 um
     - 5534
     - 4
     - 36.6
     - not run
   * - larger units, same current, PMOS 25 x 25 um
     - 10222
     - 4
     - 59.5
     - not run
   * - four copies at four times the current
     - 4597
     - 10
     - 11.0
     - 0.80
   * - six copies at six times the current
     - 6833
     - 14
     - 10.0
     - 0.660

Trim search
-----------

The command bench ``trim`` (``benches/trim.py`` on the deck ``benches/trim.sp``) takes one
mismatch sample a run on the macro with both blocks extracted. It drives one ngspice in
pipe mode, so the sample keeps its mismatch from analysis to analysis, and a new ngspice
on the same deck and seed draws the same sample. The trim bits follow the supply through
controlled sources whose gain of 0 or 1 the bench alters. At 37 C and 1.2 V the bench
bisects the 16 codes for the first one that reads at or above 37 C on the typical fitted
line of ``benches/constants.inc``, and takes the nearer of it and the code below. Over
16 codes this always reads four operating points, codes 1000, then 0100 or 1100, and so
on. The gain correction is the target output at 37 C over the chosen code's output there.
The bench then sweeps 0 to 70 C in 5 C steps at 1.2 V, and 30 to 45 C in 1 C steps at
1.08 and 1.32 V, each with the code and correction of 1.2 V.

Every DC analysis of the extracted macro starts from the guesses of ``nodeset.inc`` and
takes 10 to 25 s, most of it in gmin stepping. About one analysis in thirty still stepped
after 135 s, so an analysis that fails or runs past 120 s and 15 s a point is run again
as an operating point by a transient from rest at each of its temperatures, which reads
the same output to seven digits where both converge (design notes). Each sample's figures
count those sweeps. A sample's figures split its trimmed error at 1.2 V into a straight
line and a parabola through 37 C, fitted over 0 to 70 C, and give both parts at the
temperature of its largest error over 30 to 45 C.
