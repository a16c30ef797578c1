tsense datasheet
================

Description
-----------

``tsense`` is a skin-temperature sensor front end in IHP SG13G2 for the ADC of a wearable
patch chip. Two npn13G2 stacks of 64 and 512 instances carry equal currents, about 3 uA
each, and their VBE differ by a delta-VBE proportional to absolute temperature. An NMOS
pair with diode-connected NMOS loads of the same length amplifies it about 1.96 times, and
the loads drive the ADC's two 2 pF sampling capacitors directly. A 4-bit code trims the
loads' width. With ``en`` low the macro draws only leakage. The design is described in
the design description, the drawn blocks in the layout description.

Unless a figure says otherwise, it comes from ``signoff run`` on ``signoff/tsense.toml``,
``signoff/tsense_bias.toml``, ``signoff/tsense_core.toml`` and ``signoff/tsense_macro.toml``
in a ``.ci/run`` on a clean clone at commit ea1f24d (spec/table.md and spec/values.csv of each
configuration's folder under build/signoff), before trim at code 1000. In those runs both
blocks are simulated from their extracted layouts with wiring capacitance, and the macro's
configuration simulates the extraction of the whole macro.

Ports
-----

======== ========= ===================== ===============================================
Port     Direction Level                 Description
======== ========= ===================== ===============================================
vdd      supply    1.08 to 1.32 V        analog supply
vss      ground    0 V                   ground and substrate
en       input     static CMOS on vdd    high enables, low takes every current to zero
trim3:0  input     static CMOS on vdd    a high bit switches its load fingers off, so each
                                         code step up raises the output, 1000 is nominal
outp     output    0.64 to 0.79 V at     eight-unit side, above outn when running
                   typical
outn     output    0.64 to 0.79 V at     one-unit side
                   typical
======== ========= ===================== ===============================================

Every pin is 0.8 um of Metal3 at the macro's lower edge, in the order en, vdd, trim3 to
trim0, vss, outp and outn from left to right, with vss between the outputs and the trim
bits. The layout description gives their positions, and ``build/lef/tsense.lef`` the
abstract, whose pins carry no DIRECTION or USE, so the chip's flow must declare vdd and vss
as power and ground and take the directions from the table above.

The outputs' levels are those of the sense bench from 0 to 70 C at code 1000. At
slow_cold outp and outn lie between 0.58 and 0.70 V, and at fast_hot between 0.68 and
0.84 V, so the ADC's input must take 0.58 to 0.84 V over the corners signed off. The
bench writes only outp - outn, so these levels come from the decks that ``signoff sim -j 3
signoff/tsense.toml sense --corner typical,slow_cold,fast_hot`` configured at commit
c737d62, run again in ngspice with v(outp) and v(outn) written as well. Their difference
agreed with the bench's own outp - outn within 10 pV.

Operating conditions
--------------------

=========================== =================================================
Condition                   Range
=========================== =================================================
Supply                      1.08 to 1.32 V
Temperature                 0 to 70 C
Load                        2 pF from each output to vss
Corners signed off          typical (tt, 1.2 V, 37 C), slow_cold (ss, 1.08 V,
                            0 C, passives and npn wcs), fast_hot (ff, 1.32 V,
                            70 C, passives and npn bcs)
=========================== =================================================

Transfer function
-----------------

The output is a straight line in temperature to within the nonlinearity. The line is
fitted to outp - outn from 0 to 70 C in 5 C steps by the sense bench at each corner's
process and supply (``make plots`` prints it from the same run).

=========== ============== ===================== ==================
Corner      Slope (uV/C)   Intercept at 0 C (mV) Nonlinearity (C)
=========== ============== ===================== ==================
typical     377.91         97.790                0.145
slow_cold   371.65         96.700                0.112
fast_hot    380.56         98.888                0.160
=========== ============== ===================== ==================

The reading T = (outp - outn - intercept) / slope takes the typical line. The
specification's temperature error divides an output error by its typical slope of
0.360 mV/C, the slope of a line through absolute zero, which the fitted line departs
from because the stage's ratio and the npn emission coefficient move with temperature.

Every trim code at every corner is in the linearity record (``make linearity``, on the
model). At typical, codes 0000 and 1111 give 347.6 and 414.1 uV/C. Between each typical
sample's code and its neighbour in the trim search record, one code step at 37 C is 2.05
to 3.44 C of reading, 2.77 C on average. The largest nonlinearity over all codes and
corners is 0.187 C, at fast_hot and code 1111, in 0.5 C steps.

Specification
-------------

Rows of the specification with their worst figure over the corners and temperatures that
each names, and the typical figure at typical and 37 C. Every figure is from the
transistors of the run above, except model_agreement, which compares the model with them.

======================================= ============== ============ ============ ===================== =========================
Row                                     Limit          Typical      Worst        Where                 Source
======================================= ============== ============ ============ ===================== =========================
function_typical, temperature error     at most 5 C    0.244 C      2.12 C       typical, 70 C         extracted blocks
function, temperature error             at most 15 C   0.244 C      5.70 C       fast_hot, 70 C        extracted blocks
nonlinearity, 0 to 70 C                 at most 0.5 C  0.145 C      0.160 C      fast_hot              extracted blocks
gain against typical 37 C               within 3 %     +0.024 %     +1.41 %      fast_hot, 0 C         extracted blocks
gain_reference                          within 0.3 %   +0.024 %     +0.024 %     typical, 37 C         extracted blocks
supply_shift, 1.08 to 1.32 V            at most 4 C    1.25 C       1.76 C       fast_hot, 37 C        extracted blocks
mismatch sigma, 30 fixed seeds          at most 3 C    2.47 C       2.47 C       typical               extracted blocks
settling after enable                   at most 20 us  12.6 us      16.8 us      slow_cold, 70 C       extracted blocks
supply_current                          at most 40 uA  36.0 uA      36.0 uA      typical, 37 C         extracted blocks
model_agreement                         at most 0.2 C  0.0032 C     0.0032 C     typical, 0 to 70 C    model against extracted
model_supply_agreement                  at most 0.2 C  0.089 C      0.089 C      typical, 0 to 70 C    model against extracted
noise, 1 Hz to 1 kHz (stretch)          at most 0.05 C 0.0201 C rms 0.0201 C rms typical               extracted blocks
limiter_stability                       at most 25 %   0.051 %      1.62 %       fast_hot, 37 C        extracted blocks
lone_npn_spread (stretch)               at least 1 mV  2.53 mV      2.53 mV      typical, 30 seeds     one npn13G2
shutdown_current (the project's row)    at most 100 nA 10.3 nA      81.1 nA      fast_hot, 70 C        extracted blocks
core_gain, the core alone               within 3 %     +0.026 %     +1.41 %      fast_hot, 0 C         extracted core
bias_startup, the bias block            at most 20 us  12.4 us      16.9 us      slow_cold, 70 C       extracted blocks
macro_startup, the macro drawn whole    at most 20 us  12.4 us      16.9 us      slow_cold, 70 C       extracted macro
======================================= ============== ============ ============ ===================== =========================

The gain row ranges from -1.28 % at slow_cold and 70 C to +1.41 %. All three
configurations end in SIGNOFF PASS. The planted faults ``reference_kick_dead``,
``emitter_finger_swapped``, ``trim_finger_swapped``, ``trim_bus_reversed`` and
``npn_position_swapped`` are each caught, the model fault with a model error of 20.8 C.

Output impedance
----------------

The impedance bench feeds a differential test current into the outputs with the 2 pF
loads on (``signoff sim signoff/tsense.toml impedance --corner typical,slow_cold,fast_hot``
at commit e277ef7, both blocks extracted).

=========== =================================== =====================
Corner      Differential impedance at 1 Hz      Pole with 2 pF loads
=========== =================================== =====================
typical     45.5 kOhm                           1.28 MHz
slow_cold   44.3 kOhm                           1.29 MHz
fast_hot    46.9 kOhm                           1.27 MHz
=========== =================================== =====================

The pair runs unbalanced by delta-VBE, so the one-unit side's load carries more current
and sets the lower half of the impedance. The pole includes each output's own device and
wiring capacitance beside the 2 pF.

Track time after a reset
------------------------

A charge-redistribution ADC resets its sampling capacitors between samples. The sampling
bench opens a transmission gate between each output and its 2 pF capacitor, resets both
capacitors to vss for 100 ns, and closes the gates again. The least track time is the time
from the gates' closing until outp - outn is back within 0.1 C (36 uV) of its level before
they opened. The dip is the largest fall of outp - outn after the closing, in C at
0.360 mV/C (``signoff sim -j 2 signoff/tsense.toml sampling --corner
typical,slow_cold,fast_hot --at temp=0,37,70`` at commit 60bc6ee, both blocks extracted).

=========== ================================= ==============================
Corner      Least track time (us), 0/37/70 C  Dip (C), 0/37/70 C
=========== ================================= ==============================
typical     2.21 / 2.24 / 2.45                280 / 301 / 316
slow_cold   2.28 / 2.16 / 2.05                261 / 275 / 288
fast_hot    1.63 / 1.54 / 1.51                279 / 299 / 313
=========== ================================= ==============================

The ADC should track for at least 2.5 us. Each output carries about 2 pF of its own, so an
emptied capacitor pulls it down by nearly 0.4 V and outp - outn almost to zero. The step
couples into ``load_gate`` and into the pair's gates, and the limiter's recovery and the
unequal recovery of the two npn nodes take longer than the output pole alone. A reset to a
level near the outputs' common mode shortens the track time, as a scratch run of the bench
with its capacitors reset to 0.7 V showed at typical and 37 C (0.97 us, with a narrower
PMOS in the gates than the committed deck's).

Start-up, settling and current
------------------------------

After ``en`` rises the reference and the beta multiplier start, and the output settles
to within 0.1 C of its final value in 11.1 to 16.8 us over the corners. During start-up
outp - outn swings to about -240 mV for 1 us before it rises, as the start-up plot shows,
so the ADC should sample after the settling time.

=========== ====================== ====================== ============================
Corner      Settling (us), 0/37/70 Supply current, 37 C   Shutdown current, 0/37/70 C
=========== ====================== ====================== ============================
typical     13.9 / 12.6 / 15.0     36.0 uA                3.00 / 10.3 / 33.6 nA
slow_cold   13.3 / 16.0 / 16.8     31.7 uA                1.38 / 4.58 / 15.4 nA
fast_hot    11.1 / 12.3 / 14.3     42.1 uA                8.65 / 27.7 / 81.1 nA
=========== ====================== ====================== ============================

Each corner runs at its own supply. The supply current row applies at typical only, and
the other corners' currents are the enable bench's, which the function row runs at each
corner.

The start-up deck raises the supply with ``en`` low and then raises ``en`` once. The
macro_startup row runs it on the whole macro drawn and extracted as one layout, and the
bias_startup row on the two blocks extracted apart and joined by the top-level netlist.
The top level's straps add 5 to 19 fF to the nets that they join, and the two rows agree
within 0.013 us at every corner and temperature.

=========== ============================== ==============================
Corner      macro_startup (us), 0/37/70 C  bias_startup (us), 0/37/70 C
=========== ============================== ==============================
typical     12.51 / 12.36 / 14.83          12.51 / 12.36 / 14.82
slow_cold   12.69 / 16.02 / 16.86          12.68 / 16.01 / 16.86
fast_hot    8.46 / 11.29 / 13.51           8.47 / 11.29 / 13.51
=========== ============================== ==============================

Pulsed operation
----------------

With ``en`` raised only for a reading, the macro draws its running current from the en edge
until the output has settled within 0.1 C, and its shutdown current between readings. The
energy of one reading is estimated as the start-up deck's settling time times the enable
bench's supply current and the corner's supply. The estimate leaves out the start-up peak
and the ADC's own sampling time. Both figures come from the clean-clone ``.ci/run`` at
commit 8b84295, the settling from the bias_startup runs of ``signoff/tsense_bias.toml``
and the current from the enable runs of ``signoff/tsense.toml``.

=========== ============================ ================================= ================================
Corner      Energy per reading (nJ),     Reading's charge at one a second  Average current at one reading a
            0/37/70 C                    (nA), 0/37/70 C                   second with shutdown (nA)
=========== ============================ ================================= ================================
typical     0.491 / 0.534 / 0.694        0.409 / 0.445 / 0.578             3.41 / 10.78 / 34.22
slow_cold   0.395 / 0.548 / 0.622        0.366 / 0.507 / 0.576             1.75 / 5.09 / 15.95
fast_hot    0.425 / 0.628 / 0.822        0.322 / 0.476 / 0.622             8.97 / 28.17 / 81.69
=========== ============================ ================================= ================================

The average adds the shutdown current of the table above. At one reading a second the
shutdown current, not the reading, sets the average at every corner and temperature.

Limiter regulation
------------------

The limiter holds ``load_gate`` about 0.5 V above one VBE. Below its set point the pass
device is fully on, ``load_gate`` follows vdd less a few mV, and the output moves about
8 mV/V instead of its regulated slope. The table gives the lowest supply from which
``load_gate`` moves by less than half of each 10 mV supply step, and the output's slope
fitted from there to 1.32 V, from the supply bench at each corner's process and passives
(``signoff sim signoff/tsense.toml supply --corner typical,slow_cold,fast_hot --at
temp=0,37,70`` at commit e277ef7, both blocks extracted). At fast_hot and 70 C that run
found no operating point within the bench's 8 minutes, and its figures there come from a
scratch run of the same deck swept down from 1.32 V (design notes, "Supply sweep without
an operating point at ff and 70 C").

=========== ========================== ===================================
Corner      Regulates from, 0/37/70 C  Regulated slope (mV/V), 0/37/70 C
=========== ========================== ===================================
typical     1.10 / 1.12 / 1.14 V       0.59 / 0.66 / 0.76
slow_cold   1.08 / 1.10 / 1.12 V       0.60 / 0.67 / 0.74
fast_hot    1.13 / 1.15 / 1.17 V       0.55 / 0.65 / 0.81
=========== ========================== ===================================

The set point rises with temperature, since the limiter's sink follows the beta
multiplier's PTAT current. At slow_cold and 1.08 V the pass device keeps only 4 mV, so
the limiter bench there reads a loop in dropout. From 1.2 V up the loop regulates at
every corner and temperature, and the limiter figure fails there if the pass device
drops under 10 mV.

Supply, noise and mismatch
--------------------------

A supply moved from 1.08 to 1.32 V at 37 C moves the reading by 1.25 C at typical, and by
at most 1.76 C, at fast_hot. The output noise from 1 Hz to 1 kHz is 0.0201 C rms. Its density falls from 8.3 uV per root Hz at 0.1 Hz to a floor of 66 nV per root Hz
above 10 kHz (noise spectrum record, ``make noise-spectrum``).

The mismatch row draws its 30 fixed seeds afresh on the extracted blocks. Its figure sits
above the spread of 400 other samples on the same blocks, and each is given with its margin
to the specification's 3 C.

======================== ============= ========== ======== =====================================
Samples                  Seed          Sigma (C)  Margin   Run
======================== ============= ========== ======== =====================================
mismatch row, 30         fixed         2.47       18 %     the CI run above
200                      1001          2.106      30 %     ``make mismatch-spread`` at de96418
200                      2002          2.196      27 %     ``make mismatch-spread`` at 2919068
400, pooled              1001, 2002    2.152      28 %     the two runs above
======================== ============= ========== ======== =====================================

A sigma taken from 30 samples has a relative standard error of about 13 %, 0.28 C at the
pooled figure, so the row's 2.47 C lies about 1.1 of its standard errors above the spread
of the larger set. The two runs differ only in the pull-ups' slot width, which moves no
matched device. The mismatch budget record gives 2.445 C at seed 3003, of which the npn
stacks make 1.934 C, on a circuit before the reference's cascodes, and was not made
again. One lone npn13G2 instance at 3 uA spreads by
2.53 mV over the row's seeds, the kit's own spread for each instance.

Trimmed accuracy
----------------

The chip's test trims each part once at 37 C and 1.2 V, with the trim code whose reading
lies nearest 37 C and then a one-point gain correction at 37 C in the ADC path. Every
reading takes the typical fitted line above, so an error that all parts share is counted.
The trim search record (``make trim-search``, on commit 6fed827) runs this trim on the
transistors, one mismatch sample a run of the macro with both blocks extracted. It holds
100 samples at typical and 30 samples each with the processes of slow_cold and fast_hot,
all trimmed at 1.2 V and drawn at seed 4004. Each trimmed sample is read from 0 to 70 C at
1.2 V, and from 30 to 45 C at 1.08 and 1.32 V with the trim of 1.2 V. Each cell gives the
mean, the sigma and the largest magnitude, over the samples, of each sample's largest
trimmed error in C.

============================ ======================== ======================== ========================
Transistors                  typical, 100 samples     slow_cold, 30 samples    fast_hot, 30 samples
============================ ======================== ======================== ========================
30 to 45 C at 1.2 V          0.037 / 0.023 / 0.095    0.081 / 0.036 / 0.151    0.023 / 0.057 / 0.120
0 to 70 C at 1.2 V           0.333 / 0.100 / 0.551    0.482 / 0.156 / 0.775    0.419 / 0.145 / 0.775
30 to 45 C at 1.08 V         -1.097 / 0.597 / 2.393   -0.839 / 0.570 / 2.194   -1.603 / 0.626 / 2.461
30 to 45 C at 1.32 V         0.210 / 0.055 / 0.601    0.260 / 0.037 / 0.327    0.246 / 0.129 / 0.868
============================ ======================== ======================== ========================

The goal of 0.1 C over 30 to 45 C holds at the trim supply for every typical sample, for
22 of the 30 samples at the slow_cold process and for 27 of the 30 at the fast_hot
process. Those that miss it do so by at most 0.051 and 0.020 C, each mostly by the
straight part of its error, the slope that a one-point correction leaves where the
output is not proportional to the typical line. At the slow_cold process all samples share
about 0.08 C of it. The goal does not hold at the supply's ends after a trim at 1.2 V. At
1.08 V the limiter's dropout lowers every sample's reading, its largest error lying
between 0.21 and 2.46 C low, and at 1.32 V every sample reads between 0.16 and 0.87 C high.
From 0 to 70 C at 1.2 V one sample of the 160 holds 0.1 C, and the largest errors reach
0.78 C, since both the straight part and the curvature grow away from 37 C. Every search
read four operating points.

The model's record (``make trimmed``) runs the same search, correction, reading and
temperatures on 1000 samples of the model at each corner's parameters. Each sample draws an
offset for each device group of the mismatch budget, sized at typical so that the group
alone gives its budget sigma at 37 C, and the same draws run at each corner.

============================ ======================== ======================== ========================
Model                        typical, 1000 samples    slow_cold, 1000 samples  fast_hot, 1000 samples
============================ ======================== ======================== ========================
30 to 45 C at 1.2 V          0.032 / 0.019 / 0.128    0.071 / 0.031 / 0.190    0.033 / 0.049 / 0.192
0 to 70 C at 1.2 V           0.315 / 0.079 / 0.745    0.441 / 0.125 / 0.929    0.438 / 0.128 / 1.019
30 to 45 C at 1.08 V         -1.096 / 0.517 / 2.427   -0.735 / 0.435 / 2.309   -1.601 / 0.518 / 2.538
30 to 45 C at 1.32 V         0.196 / 0.023 / 0.532    0.246 / 0.033 / 0.371    0.211 / 0.060 / 0.977
============================ ======================== ======================== ========================

In the model the goal holds at 1.2 V for 99.2 % of the typical samples, 82.7 % at
slow_cold and 93.8 % at fast_hot, and the misses are again mostly the straight part. The
untrimmed spread, the code error, the correction and the means at 1.08 V agree with the
transistors within their sampling errors. Two figures differ by more.

- At 1.32 V the transistors spread by 0.055 C at typical and 0.129 C at fast_hot, against
  the model's 0.023 and 0.060 C. The difference lies in the samples whose limiter is
  deepest in dropout at 1.08 V (3 typical and 8 fast_hot samples read 2.3 C low there).
  Without them the transistors spread by 0.024 C at both. Those samples' limiter set
  point lies above the trim supply. A scratch supply sweep of the 96th typical sample at
  37 C found ``load_gate`` following vdd up to 1.20 V and regulating from about 1.22 V,
  0.10 V above the typical set point, so that sample is trimmed in dropout and reads high at
  1.32 V. The model's ``load_gate_error`` is sized from the output's spread at 37 C and
  1.2 V, where the limiter regulates, and moves the set point by 28 mV sigma, which
  leaves it under 1.2 V in nearly every model sample. The model misses the spread of the
  limiter's set point.
- From 0 to 70 C the typical transistors spread by 0.100 C against the model's 0.079 C,
  though the straight parts of the two agree over 30 to 45 C (0.0226 C sigma in both, the
  model's from a scratch run of 200 samples at seed 9009). At 0 C the transistors' trimmed
  error spreads by 0.164 C against 0.131 C in the same scratch run. The model's pair
  offset is a constant input voltage, while the offsets of the transistors' pair, loads
  and mirrors move with temperature, which a straight line through 37 C takes in only
  near 37 C. The comparison points to that term. No transistor run with one group's
  mismatch alone was made to confirm it.

The sigma's sampling error in the records assumes a normal spread, which the signed
largest error over 30 to 45 C is not, since it comes from one end or the other. Two model
runs at seeds 7007 and 9009 gave 0.019 and 0.023 C for it at typical.

Area
----

The macro measures 520.1 x 444.4 um (231108 um2), with its tie ring and pins. It holds
the drawn core of 214.0 x 436.8 um (93478 um2) and the drawn bias block of 294.4 x
343.8 um (101219 um2). It draws Metal1 to Metal4 over its area and Metal5 and TopMetal1
only at the bias block's capacitor, so the chip's router may cross it on Metal5 and above
away from the capacitor.

Model
-----

``model/tsense.sv`` is a real-number SystemVerilog model with the macro's pins and real
inputs for vdd and temperature. Its equations follow the circuit.

- The bias block's ``ibe1``, ``ibe8`` and ``itail`` are quadratics in temperature about
  37 C, each with a linear and a square supply term fitted over temperature.
- ``load_gate`` is the lower of its regulated level, which rises with the supply, and vdd
  less the pass device's drop, so the model follows the limiter into dropout. Both lines
  are fitted over temperature from bias runs at 1.08, 1.2 and 1.32 V.
- delta-VBE is NF(T) (kT/q) ln(8 ibe1 / ibe8), with the emission coefficient NF(T) a
  quadratic about 1.025.
- The stage's ratio, about 1.962 at 37 C, is a quadratic in temperature, scaled by the
  load width at the code against code 1000 to a power that has a term in the logarithm of
  that width and passes through codes 0000, 1000 and 1111, by a quadratic in
  ``load_gate``, and by its sensitivities to ``itail`` and the emitter currents.
- The common mode is ``load_gate`` less the load's drop.
- After ``en`` rises the outputs hold their en-low values for the start-up delay, then
  settle with the time constant of the outp side's output resistance and the 2 pF load.
  With ``en`` low they take the values of the whole macro's en-low operating point. An
  X or Z on ``en`` or ``trim`` gives NaN on both outputs.
- Mismatch offsets of one sample are plusargs, zero unless given.

The command bench ``model`` fits the parameters from DC runs of each block alone at the
run's corner, 0 to 70 C in 10 C steps. The bias block runs with each output held at its
npn node voltage from a core run at the same temperature, and the core runs driven by
those currents and ``load_gate``, with one step at a time of ``load_gate``, ``itail``,
the emitter currents, the output current and the trim code. The start-up delay comes
from a transient of the bias block alone, and the en-low outputs from the whole macro. The
bench then runs the model in Icarus from 0 to 70 C in 1 C steps, simulates the whole
circuit over the same temperatures, and prints the largest difference as ``error_c``.
It also compares the model with the whole circuit from 0 to 70 C in 10 C steps at 1.08,
1.14 and 1.32 V with code 1000 and at codes 0000 and 1111 at 1.2 V, and prints the
largest of those differences as ``supply_error_c``. The case at 1.14 V, near the
limiter's knee, is fitted by no run.

=========== ================ ================= ==================
Corner      Model error (C)  Start-up delay    Output resistance
=========== ================ ================= ==================
typical     0.0032           12.4 us           31.6 kOhm
slow_cold   0.0043           16.3 us           33.5 kOhm
fast_hot    0.014            11.8 us           29.7 kOhm
=========== ================ ================= ==================

The typical model error is the model_agreement row's. The other figures are from
``make model-parameters`` at commit c2186e8, outside CI, with both blocks drawn, which gave
the figures of its run at de96418 again.

The model leaves out three things. Its settling follows one output's resistance and the
2 pF alone, a time constant of 63 ns against the 125 ns of the impedance bench's pole. It
does not show the start-up swing. Its en-low outputs are the DC operating point, where
leakage has settled, and read 46 mV apart at typical, while the enable bench shows the
outputs within a few mV of each other 300 us after the supply rises, still charging.
``model/tsense_tb.sv`` checks the model in Icarus and in Verilator, and ``make test`` runs
it in both.

Plots
-----

.. figure:: img/output_temperature.png

   outp - outn against temperature at the three corners, from the sense runs of the
   ``signoff run`` above.

.. figure:: img/nonlinearity.png

   Residual from each corner's best-fit line, in C at 0.360 mV/C, from the same runs.

.. figure:: img/startup.png

   Start-up of the enable bench's first sequence at typical and 37 C, from the same
   ``signoff run``.

.. figure:: img/mismatch.png

   Sensed minus true temperature over the mismatch row's 30 fixed seeds at typical, from
   the same ``signoff run``.

.. figure:: img/tsense_layout.png

   The macro drawn whole, the bias block mirrored on the left and the core on the right,
   from ``make layout-plot``.

.. figure:: img/tsense_core_layout.png

   The drawn core, from ``make layout-plot``.

.. figure:: img/tsense_bias_layout.png

   The drawn bias block, from ``make layout-plot``.

Records
-------

``doc/records/`` holds the records of the noise spectrum, the mismatch budget, the
model's linearity, the trim search on the transistors and the model's trimmed accuracy,
each with the command and the commit that it ran on.
