Design
======

The macro turns delta-VBE of two npn13G2 stacks into a differential output of
0.360 mV/C x (T + 273.15). The one-unit stack is 64 separate npn13G2 instances and the
eight-unit stack 512, in rows of eight, and both carry 3 uA from a PMOS mirror. Both
emitters return to vss through one shared rhigh resistor. An NMOS pair with diode
loads of the same length (L = 25 um) amplifies delta-VBE by a large-signal ratio of
about 1.97, and the loads drive the ADC's sampling capacitors. The circuit has two
blocks, ``tsense_bias`` and ``tsense_core``, joined at the top level ``tsense``.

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
current does not follow the supply. Every device of the reference is four copies of its
first size, run at four times the first current (1.6 uA in the PMOS diode), which halves
its mismatch at the same settling. ``itail`` takes 5 PMOS units against the diode's 4.
The reference has its own static start-up.

With ``en`` low, clamps pull every mirror gate to its rail, the multiplier resistor's
foot is opened and the start-up branches are off, so the macro draws only leakage.

The load gate limiter holds ``load_gate``, which feeds the gates and drains of the diode
loads and trim fingers, about 0.5 V above one VBE instead of at vdd. A PMOS pass
device from vdd carries the 10 uA of the loads. An rhigh resistor of 507 kOhm from
``load_gate`` feeds four npn diodes and the base of a sense npn, whose collector current
is compared with a 0.25 uA sink taken from the beta multiplier. The sense device and
each diode are four npn13G2 units, because with one unit each their area mismatch spread
``load_gate`` by 52 mV sigma. The loop settles where the sense
current equals the sink, so each diode carries the sink current too and the resistor
(470 kOhm at 37 C) carries four times it. The sink follows the beta multiplier's PTAT
current, so ``load_gate`` rises with temperature, from 1.13 V at fast and 0 C to 1.17 V
at fast and 70 C, which keeps the one-unit pair device's margin when vbe1 falls. A MIM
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

The core is drawn (see the layout description) and simulated from its extraction, with
1.9 pF of wiring on each npn node. The bias block stays schematic and carries estimated
wire loads of 20 to 40 fF on its gate lines and outputs.

The npn13G2 units of the schematic run with self-heating off (``selft=0``). At well under
1 uA a unit heats by less than 10 mK, and the model's thermal limiter took NaN from poor
starting points and stalled operating points for minutes. The extracted core keeps the
kit's default, since the extraction gives each unit only its emitter count.

Headroom
--------

The table gives VDS - VDSAT in mV for each saturated device of the core at trim codes
0000, 1000 and 1111, from ``make headroom`` (bench gain, schematic). The limit is 3 UT
at slow and 1.08 V, 70.6 mV at 0 C and 88.7 mV at 70 C. The one-unit side carries most of
the tail current, so its pair device is the tightest at slow and cold.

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
     - 113
     - 215
     - 269
     - 237
     - 201
     - 182
   * - slow_cold
     - 0 C
     - 1000
     - 101
     - 209
     - 273
     - 239
     - 201
     - 182
   * - slow_cold
     - 0 C
     - 1111
     - 88
     - 203
     - 276
     - 242
     - 201
     - 182
   * - slow_cold
     - 70 C
     - 0000
     - 133
     - 262
     - 223
     - 183
     - 105
     - 105
   * - slow_cold
     - 70 C
     - 1000
     - 116
     - 253
     - 228
     - 187
     - 104
     - 105
   * - slow_cold
     - 70 C
     - 1111
     - 97
     - 243
     - 234
     - 191
     - 104
     - 105
   * - fast_hot
     - 0 C
     - 0000
     - 157
     - 262
     - 228
     - 196
     - 241
     - 150
   * - fast_hot
     - 0 C
     - 1000
     - 141
     - 253
     - 233
     - 199
     - 240
     - 150
   * - fast_hot
     - 0 C
     - 1111
     - 123
     - 243
     - 237
     - 203
     - 240
     - 150
   * - fast_hot
     - 70 C
     - 0000
     - 215
     - 347
     - 186
     - 145
     - 145
     - 90
   * - fast_hot
     - 70 C
     - 1000
     - 194
     - 335
     - 192
     - 150
     - 145
     - 90
   * - fast_hot
     - 70 C
     - 1111
     - 171
     - 321
     - 199
     - 156
     - 145
     - 90

The passive crossings (res and hbt at both extremes against ss and ff) have not been
run yet. They belong to the next step, with the drawn core.

Budgets and mismatch
--------------------

The supply current at typical, 1.2 V and 37 C, given in the README's results, divides
as follows: 4 uA in the beta multiplier, 6 uA in the npn stacks, 2 uA in the
self-cascode reference, 2 uA at the tail mirror's input, 10 uA in the pair and about
1.8 uA in the limiter.

The mismatch row is the sigma of the output over 30 fixed-seed samples of the whole
circuit at typical and 37 C, given in the README's results. ``make mismatch-spread``
runs 100 samples and gives 2.60 C, with 2.73 mV of VBE sigma for a lone npn13G2
instance at 3 uA beside it. One instance against eight would give about 16 C. The 48
against 384 instances bring the npn share to about 0.42 mV of delta-VBE, or 2.3 C at the
output, and the MOS devices and mirrors add the rest.
