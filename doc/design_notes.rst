Design notes
============

Each note records a failure met while designing, its cause and its fix.

Tail mirror ratio off by 46 %
-----------------------------

The first tail mirror used one 40 um finger against one 8 um finger and gave 14.6 uA
instead of 10 uA. At L = 25 um the kit's threshold depends on finger width, and the two
widths differed by 44 mV. Every ratio in the core is now set by the finger count of
fingers of one width.

Trim fingers narrower than the load
-----------------------------------

A 0.5 um finger of L = 25 um has a threshold about 30 mV above a wide one. Drawing the
fixed loads as narrow fingers would have cost the one-unit pair device that 30 mV of
headroom at slow, 0 C and 1.08 V. The fixed loads are two wide fingers. The trim fingers
keep a 0.5 um unit, so an enabled finger matches the load in bias, length and connection
but not in width, and each trim step is 0.75 to 1.09 % of gain rather than exactly 1 %.

No pair headroom with a full emitter lift
-----------------------------------------

With the shared emitter resistor sized to lift both emitters by about 100 mV, the pair
gates sat so high that the one-unit pair device had 90 to 110 mV too little VDS at slow,
0 C and 1.08 V. The lift resistor became 3.5 kOhm (21 mV), the pair became 6000 um2 per
side in weak inversion so that the loads need less overdrive for the gain, and the loads
became wide fingers.

Tail below 3 UT at slow and 70 C
--------------------------------

With the 21 mV lift and the load gates held near 1.12 V, the tail kept 86 mV above
saturation at slow, 70 C and 1.08 V, below the 88.7 mV of 3 UT. The lift resistor is now
6.7 kOhm (34 to 43 mV over corners), which gives the tail 105 mV there and still leaves
the one-unit pair device 88 mV at slow, 0 C, trim 1111.

Tail mirror input near saturation when hot
------------------------------------------

With a replica at the pair's current density on the eight-unit node, the mirror input
kept only 48 mV above saturation at fast, 70 C. The tail now runs at 6.25 uA per square
and the replica sits on the one-unit node. Its gate sits above the tail node, so it runs
in triode. A replica of 60 um in 10 fingers dropped too much in triode and left the
mirror below 3 UT at slow. At 96 um in 16 fingers, the pair's current density at the
mirror current, it keeps the mirror drain within 19 mV of the tail node at slow and 55 to
90 mV below it at fast.

Operating point hung in gmin stepping
-------------------------------------

From a poor initial guess the npn self-heating limiter received NaN during gmin
stepping, and the operating point never finished (one mismatch sample of 30 hung this
way). Every DC deck now includes ``benches/nodeset.inc``, which starts the solver near
the running state. Start-up is shown by the transient enable bench, which starts from
zero, and by the tail-current guard of every DC deck.

Tail current moving with supply
-------------------------------

The first self-cascode reference moved itail by 10 % over 1.08 to 1.32 V. The drain of
the wide device of the PTAT pair followed vdd, and drain-induced barrier lowering moved
the PTAT voltage. A cascode device holds that drain at 0.24 to 0.30 V, and itail now
moves by 0.7 %.

Self-limiting start-up of the beta multiplier
---------------------------------------------

The first kick fed the NMOS gate that the sense device watches, so the start-up switched
itself off at 2.5 % of the final current. A sense device of one tenth of the loop device
then left the kick partly on at 0 C and 1.32 V, raising ibe by 10 %. The kick now pulls
the PMOS gate toward vss, and the sense device is one fifth of the loop device.

Start-up overshoot and slow settling of the self-cascode reference
------------------------------------------------------------------

A strong kick into the PTAT gate gave a 10 uA peak of itail and 30 us of decay. The
loop gain at the operating point is about 0.67 and the PMOS gate line was slow (L = 20 um,
the diode carrying one unit of eight). The kick is now weak and long (0.7 to 1.3 uA), the
PMOS mirror has L = 5 um and a 1 : 2 : 2 split, and itail settles to 1 % in 2 to 14 us.

Leakage with en low
-------------------

With en low the wide NMOS of the beta multiplier leaked 0.8 uA at fast and 70 C, with
its gate at vss and its drain at vdd. A switch at the foot of the resistor opens when
en is low, and the block now draws at most 13 nA.

Supply shift from the load gates
--------------------------------

With the load gates on vdd the outputs and the pair drains followed the supply, and the
output moved by more than the 4 C of the supply row over 1.08 to 1.32 V. A limiter in the
bias block now holds load_gate about 0.5 V above one vbe, near 1.12 V at typical, with a
PMOS pass device from vdd. At slow and 1.08 V it saturates at vdd. The supply shift fell
to 1.3 to 2.1 C over the corners.

Output slope low after the limiter
----------------------------------

Lower load gates lowered the outputs and the loads' body bias, and the output at 37 C fell
to 110.6 mV against 111.7 mV, an error of 3.6 C at 0 C. The fixed loads went from 16.4 um
to 15.93 um per side, which gives 111.7 mV at 37 C and an error of at most 1.5 C at the
typical corner.

Slow enable run at fast and 70 C
--------------------------------

The enable bench at fast and 70 C took 27 minutes against 4 at 0 C, with the same
number of time points. The sparse solver had reordered the matrix around a small pivot
and factored 20 times the fill-in of the 0 C run. A smaller pivrel helped the working
circuit but not the copy with the planted start-up fault, which still ran for over half
an hour. The enable deck now factors with KLU, which keeps the fill-in low in both, and
gives the same figures to four digits at the typical corner.

Ringing figure misled by the level before the step
--------------------------------------------------

The first ringing figure of the limiter bench took the largest swing either way from
the settled value as the first excursion. At slow and 0 C, where the pass device is in
dropout, the level before the step counted as that swing and a monotonic recovery read
17 %. The figure now measures the first swing from the level before the edge in the
direction that the step drives, and the same run reads 0.04 %.

Off-grid contacts in the first layout
-------------------------------------

The first layout placed the gate contacts of the 25 um fingers at a pitch computed from
the finger length, and centred jogs and vias on fingers of 7.965 um. Both fell off the
5 nm drawing grid, and the deck read the shifted contacts as contact bars too short for
CntB.a1. The layout script now snaps every shape and placement to the grid.

Load fingers far from both ties
-------------------------------

With Metal2 tracks at a 1 um pitch, the load row's twelve tracks put its bottom tie so far
from the 25 um fingers that the middle of each finger lay 20.04 um from both ties. LU.b
still passed, since the deck keeps any N+ area that touches the grown ties. The tracks
now sit at a 0.8 um pitch, and no point of an N+ area lies more than 19 um from a tie.

Operating point stalled on mismatch samples
-------------------------------------------

Guesses on the reference loops alone did not hold once mismatch was drawn. Direct Newton
failed on nearly every sample, and on a few the stepping that took over ran for 2 to over
7 minutes, some after NaN in the npn thermal limiter and one without. Self-heating off in
the core's stacks cured the NaN but was not kept, because the extraction gives the drawn
units the kit's default and because ngspice's ``dc temp`` sweep then disagrees with
separate operating points (see below). A fixed ladder of 20 gmin steps in place of the
dynamic stepping failed outright on 4 samples of 200. ``benches/nodeset.inc`` now guesses
every loop node and both npn nodes at the supply of the deck's first operating point,
from which Newton converges directly or after seconds of gmin stepping. Guesses on the
limiter's drive and sink nodes at their regulating levels stalled the sense and supply
decks at 1.08 V, where the limiter is in dropout and those nodes sit near 0.1 V instead
of 0.64 and 0.26 V, and without guesses there a few mismatch samples took over a minute.
Those two guesses now take the dropout level below a starting supply of 1.15 V.

Load gate spread by the limiter's npn
-------------------------------------

The mismatch budget by device group gave the limiter 1.03 C, not the 0.4 C first
estimated. The area mismatch between its one sense unit and four diode units moved
``load_gate`` by 52 mV sigma, and the output follows ``load_gate`` by 7.1 mV per V. The
sense device and each diode are now eight units, with the resistor lengthened from 470 to
526 kOhm to keep ``load_gate`` at its level.

Reference too slow at the same current
--------------------------------------

Building the self-cascode reference of larger units at the same W/L and current gave
36.6 us of settling at slow_cold and 0 C with PMOS units of 12.5 um and 59.5 us with units
of 25 um, against the 20 us row. Every reference device is instead six copies of its first
size at six times the current, which settles in 10 us there.

Enable transient stopped at the en edge
---------------------------------------

At ff, 1.08 V, 70 C with the passives at wcs, the enable bench stopped with a time step
too small at 20.0 us, the en edge of the first sequence, in the limiter's npn13G2
``xlimit_diode1``. At ss, 1.32 V, 70 C with the passives at bcs it stopped the same way at
62.0 us, where en returns high in the fourth sequence, in a stack device
(``xeight48.xq8``) after a singular matrix at the base of ``xlimit_sense``. With en low the switch under the limiter's npn is open, so
their emitter floats and they carry only leakage while their base sits near vdd. The
kit's npn13G2 solves a thermal node for self-heating, and at that near-zero current its
thermal limiter received NaN. When the switch closed, the solver could not leave that
state. The five limiter npn now have self-heating switched off (``selft=0``). At about
0.3 uA each they would heat by about 3 mK. Both crossings then run to the end, with
2.64 C and 1.27 C of error. At the typical corner the gain moves by 0.0001 %, and
nonlinearity, error and supply current keep the figures of the README's results.

Limiter bench operating point hung at fast, 1.08 V and 70 C
-----------------------------------------------------------

After the change above, the operating point of the limiter bench at ff, 1.08 V, 70 C
with the passives at wcs hangs in gmin stepping, after the thermal node of the core's
npn13G2 stacks receives NaN. Before the change the same point converged, so the state
that the solver reaches depends on small changes elsewhere. Self-heating switched off in
the stacks too lets the point finish in a minute, but ngspice's ``dc temp`` sweep then
reads the output 12 to 21 uV low between 5 and 70 C against separate operating points,
so the sense bench would read 0.193 C of nonlinearity at typical instead of 0.149 C.
Guesses on every loop node and both npn nodes, as "Operating point stalled on mismatch
samples" describes, let the point finish, and the crossings run of the circuit as built
gives its figures.

Shutdown window read the nodes charging
---------------------------------------

The first shutdown figure averaged the supply current 1 to 6 us before an en edge at
20 us. The node capacitances were still charging there, and it read 24.0 nA at slow_cold
and 0 C against 0.65 nA of leakage. The first enable sequence now holds en low until
300 us, and the same window reads 1.1 nA at that corner.

Faults no longer reaching the simulation
----------------------------------------

Once the core was simulated from its extraction, the trim fault, a patch to the core's
schematic, no longer changed what the gain row simulated, and the kick fault's patch no
longer applied to the widened reference. The trim fault is now a patch to the layout
script, rebuilt before the run, and reads -7.1 % of gain. The kick fault follows the
reference's new line and stretches settling to over 1 ms.

Guesses on nodes that a block run lacks
---------------------------------------

The model bench first included the whole macro's guesses in its block decks. ngspice
ignores with a warning a guess on a missing node that follows another on its line, but
stops the deck with a syntax error when the missing node comes first, so every core deck
stopped on the bias block's guesses. The guesses are now split into ``nodeset_bias.inc``
and ``nodeset_core.inc``, which ``nodeset.inc`` includes, and each block deck takes its
own part.

Several cores in one deck converged in minutes
----------------------------------------------

The first core deck of the model bench held the nominal core and six stepped copies,
eight extracted cores in all, and took 9 minutes at typical. Only the copy named
``xdut`` had guesses. The operating point at 0 C went into gmin stepping after the npn
thermal node received NaN. Guesses inside the subcircuit, for every copy, made it 17
minutes. Each step now runs in its own deck, with the one core in ``xdut`` under the
guesses, and the eight core runs take 4 to 7 s each.

Known inputs read as unknown in Icarus
--------------------------------------

The model's first test of its inputs, ``$isunknown({en, trim})``, returned 1 in Icarus
13 while ``en`` and ``trim`` held 0 and 1000. The model drove NaN on both outputs, and the
bench failed on every sample. The model now tests the reduction of the inputs,
``(^{en, trim}) === 1'bx``, which is X exactly when a bit is X or Z.

Core with no current lost its operating point
---------------------------------------------

The model first took its en-low outputs from the core alone, driven with no current and
with load_gate at the bias block's en-low level. Its npn nodes then float, and at
slow_cold the sweep stopped at 40 C with a time step too small in an npn13G2 after gmin
and source stepping failed. Leakage of both blocks sets those outputs, so the model now
takes them from the whole macro with en low, which converges in 7 s at slow_cold.

CI past 30 minutes with a third fault
-------------------------------------

With the model's fault beside the two others in ``signoff/tsense.toml``, the sign-off
gave each fault a share of the 8 cores, and the nine 4-minute enable runs of
``reference_kick_dead`` ran two at a time for 20 minutes. ``.ci/run`` took 1883 s. The
layout's trim fault now runs in ``signoff/tsense_core.toml`` on the core_gain row of the
drawn core alone, which reads it at -7.14 % as the gain row did, and leaves the kick fault
four cores.

Two layout builds at once failed
--------------------------------

With both layout faults in ``signoff/tsense_core.toml``, their two builds of the layout
ran at once, and the second stopped in the import of the kit's PCell library, which
writes and then removes one fixed file in /tmp. The layout script now takes a file lock
around that import.

Mismatch budget record held words for sigmas
--------------------------------------------

The first record of ``make mismatch-budget`` split values.csv on every comma, and the
quoted place "typical, sigma of 200 samples" put the words "sigma of 200 samples" where
each group's sigma belonged. ``make trimmed`` refused the record, since no group had a
number. The target now reads the file as CSV and writes a failure into the record when a
group gives no sigma.

Start-up fault raised an error instead of a figure
--------------------------------------------------

The start-up figure first stopped with an error when the macro was not running at the end
of its record. The sign-off does not count a run that gives no value as the catch of a
planted fault, so ``reference_kick_dead`` stood uncaught on the bias block's row. A start
that is not shown settled now reads as the whole record after the en edge (61 us) with a
note that says why, which fails the 20 us row with a value. A missing or garbled record
still stops with an error.

Guesses at the dead levels still found the running state
--------------------------------------------------------

The running threshold of the supply-current guard needed the current of a macro whose
references sit in their zero-current state. With the start-up kick patched dead and
``.nodeset`` at the dead levels, the operating point still converged to the running
state. The dead levels were measured with the reference's clamps held on in a scratch
copy, and with the start-up transient under the patch.

Trim term fitted as one power law
---------------------------------

The model took the gain against the trim code as the load width to one fitted power,
a least-squares fit through code 1000. The curve bends, so both ends missed with the same
sign, by -0.14 and -0.16 C at codes 0000 and 1111 at typical. The power now has a term in
the logarithm of the width, fitted to pass through codes 0000, 1000 and 1111, and the
ends agree within 0.002 C.

Bias currents with one supply slope
-----------------------------------

After the model followed the limiter's dropout, it still read 0.06 C off at 1.08 V and
0.05 C at 1.32 V, since each bias current had one supply slope averaged over temperature.
The supply sensitivity of ``itail`` runs from 0.056 to 0.045 /V between 0 and 70 C, and the
three supplies show a square term. Each current now has a linear and a square supply term,
each fitted over temperature.

Gain against load_gate from one step
------------------------------------

The stage's sensitivity to ``load_gate`` was taken from one core run 10 mV up. It varies
about 9 % over temperature and 5 % over 100 mV, which left the model off where the limiter
is in dropout and ``load_gate`` sits up to 70 mV lower. It is now a quadratic from runs
50 mV up and 100 mV down, with its linear part fitted over temperature.

Model sweep read before it settled
----------------------------------

The model's Icarus sweep waited 0.5 us at each temperature before reading. The outputs
settle with about 70 ns into 2 pF, but a 10 C step left up to 0.0075 C of lag in the
comparison. The sweep now waits 2 us at each temperature, and the typical model error
fell from 0.0008 to 0.0005 C.

Nested supply sweep of the whole macro too slow
-----------------------------------------------

A DC sweep of the supply nested inside temperature on the whole macro, for the model's
supply agreement, had not finished its 33 points after 10 minutes and was stopped. The
model bench now runs the whole-macro deck once for each supply and code, at 10 C steps.

Cascodes left half of the supply dependence
-------------------------------------------

PMOS cascodes under the reference's three mirror outputs took the output's slope in
regulation at typical and 37 C from 1.25 to 0.64 mV/V, while ``itail`` still moved
1.8 %/V. A run with the reference's PMOS gate held from a fixed source showed that the rest
does not come from the PMOS outputs. The NMOS shield above the sparse device has its drain
on the PMOS diode, one VSG below vdd, so that drain follows the supply. A longer shield
(60 um x 25 um) gives 0.59 mV/V, and a second stacked shield did not fit the supply at slow
and 1.08 V. The attempts record "Supply rejection in regulation" gives the three attempts.

Shutdown current up with the resistor switch
--------------------------------------------

With a 4 um PMOS switch at the top of the limiter's resistor the shutdown current read
88.2 nA at fast_hot and 70 C, against 66.9 nA before. A 1 um switch gives 82.6 nA. The
rest of the rise was not traced to a device, and the new reference devices are the likely
source.

Self-heating still stalled the operating point
----------------------------------------------

With the limiter's npn at zero bias when en is low, the enable bench ran to its end with
their self-heating on at both crossings where it had stopped. The operating point of the
limiter bench at slow_cold and 70 C still stalled after NaN in the npn thermal limiter and
was stopped after 8 minutes, and so did two mismatch samples at seed 1001. With
``selft=0`` on the limiter's units alone the same decks converge, so the schematic kept
it until the operating points came from a transient from rest (see "Operating points by
a transient from rest"). The limiter's units now have the kit's self-heating, and the
attempts record "En-low state of the limiter's npn" gives the runs.

Guesses on the shield nodes stalled the gain bench
--------------------------------------------------

Operating-point guesses on the new cascode nodes and on the top of the limiter's resistor
made the gain bench fail or stall at four 70 C crossings after NaN in the npn thermal
limiter (ff, 1.08 V, 70 C at bcs and wcs, ss, 1.08 V, 70 C, bcs and ff, 1.32 V, 70 C,
bcs). Without those guesses all four converged, but the limiter bench at the typical
corner and 37 C then sat in gmin stepping and its transient for over 20 minutes in a
clean-clone CI run, which failed. The guesses are back, since the sign-off corners
converge under them, and the four gain crossings went on the pending list. They came off
it when the gain deck found its operating point by a transient from rest (see "Operating
points by a transient from rest").

Second limiter macro stalled the operating point
------------------------------------------------

To read the limiter's loop where it regulates at every corner, a second macro on a
1.32 V supply was added to the limiter deck. With two macros in one matrix the operating
point at typical and slow_cold at 70 C went into gmin stepping with singular pivots in
the core's npn and had not converged after 12 minutes. The deck keeps one macro, and its
figure fails from 1.2 V up where the pass device shows no loop.

Limiter transient crawled after NaN in the operating point
----------------------------------------------------------

In a clean-clone CI run the limiter bench at slow_cold and 37 C reached its operating
point through gmin stepping after NaN in the npn thermal limiter, and its transient then
crawled for over 12 minutes. The deck now shunts every node to ground with 1 TOhm
(``.option rshunt=1e12``), with which the same run finishes in under 3 minutes and reads
the same overshoot and headroom. Each shunt draws about 1 pA. The cure is not complete.
In the next clean-clone CI run with the shunts the limiter bench at typical and 70 C
crawled for over 8 minutes instead, and a scratch run with ``itl4=100`` in place of the
shunts crawled at slow_cold and 37 C again. Which point crawls moves with every small
change of the deck. The shunts were later removed, when the operating point came from a
transient from rest (see below).

Operating points by a transient from rest
-----------------------------------------

The next clean-clone CI run failed on three more such points. The gain bench at fast_hot
and 70 C had no operating point after Newton, gmin stepping, source stepping and
ngspice's default 10 us transient operating point, the limiter bench at typical and 70 C
ran for 20 minutes, and the model bench under the reversed trim bus ran past 900 s. In
scratch runs of the gain deck at 21 points (the three sign-off corners at 0, 37 and 70 C
and the twelve other crossings) Newton from the guesses failed at 19, and the npn thermal
limiter received NaN in each of those. Gmin stepping then found 15 of them in 14 to 37 s,
ran for 241 s at ss, 1.08 V, 70 C, bcs and was stopped after 300 s at ff, 1.08 V, 70 C
(both passive extremes) and ff, 1.32 V, 70 C, bcs. With ``noopiter`` the stepping still
met NaN and took 292 s at ss, 1.08 V, 70 C, bcs. Newton first, with the transient in place
of the stepping when it failed, took 149 s at ss, 1.08 V, 0 C, wcs, because the transient
starts from the failed iterate.

Every deck that runs the enabled macro at fixed conditions (the gain, limiter, mismatch,
noise, noise spectrum, impedance and headroom benches) now finds its operating point by
ngspice's transient operating point alone (``optran 0 0 0 50n 40u 0``), 40 us from rest
with the sources at full value and no Newton, gmin or source stepping. The macro starts
up as in the enable bench. The 21 gain points then ran without NaN in 25 to 41 s each,
for two operating points, and the limiter deck in 156 to 230 s with seven runs in
parallel, the point that had run for 20 minutes included. At typical and 37 C the outputs
lie within 0.15 uV of Newton's solution, and over the 21 points the gain lies within 0.02
% of it, a difference that stays the same after 20, 100 and 300 us. The guesses and the
limiter deck's shunts were removed from those decks.

The sweep decks (the sense and supply benches and the model's whole-circuit deck) keep
their guesses and ngspice's default sequence. With a transient operating point at the
sweep's first point, the step to every later point failed to converge, and each point
went back into Newton, NaN and a transient from that iterate, which failed at every one
of the 16 crossings. With the guesses, the sense deck ran at the same 21 points in 20 to
35 s, and without them in 27 to 52 s, but 250 s at typical. The enable and start-up decks
begin from zero supplies and were not changed.

The noise decks keep their guesses too. After a transient operating point the noise bench
read 0.0231 C rms at typical in a clean-clone CI run, and 0.0416 C rms in a scratch run
with self-heating off in the limiter's npn, against 0.0201 C rms after Newton with
self-heating on or off. The impedance bench at typical read 45.51 kOhm after either, and
the headroom bench's margins at ff, 1.32 V, 70 C, bcs agreed to 0.1 uV.

Start-up slowed by the sense nodes' wiring
------------------------------------------

On the first drawing of the bias block the start-up bench settled in 18.2 us at slow_cold
and 70 C on the extracted block, against 15.4 us on the schematic. The multiplier began to
start about 2 us later after the ``en`` edge. Its sense node carried 118 fF of wiring and
the reference's 131 fF, and each pull-up charges its node with only 30 to 90 nA, so the
kicks fired late. The sense nets now take the buses nearest the rows, every strap ends
just past the last finger on its net, and the senses, kicks, clamps and pull-ups sit in the
four lowest rows. The sense nodes then carry 32 and 54 fF, and the start-up bench settles
in 16.9 us there.

Open well under a short PMOS row
--------------------------------

LVS found the first pull-up row's NWell and the two sources in it on a net of their own.
The row was under 4 um wide, so the tie strap got no Via1 to the vdd strap above it. Each
tie strap now gets at least one Via1.

Latch-up distance of the long pull-ups
--------------------------------------

The 0.15/100 um pull-ups stood upright in a row of their own, and the kit's deck found
the middle of each channel more than 20 um from an NWell tie (LU.a). A tie strip beside
each finger passed, but left a row 110 um tall for two devices. The pull-ups now lie along
two short rows of their own, within a few um of the rows' ties, and the block is 90 um
shorter.

Supply sweep without an operating point at ff and 70 C
------------------------------------------------------

With both blocks drawn, the supply bench found no first operating point in 8 minutes at
ff, 70 C with res, cap and hbt at bcs, both at the two crossings there and at fast_hot and
70 C. Newton from the guesses met NaN in the npn thermal limiter, and dynamic gmin
stepping then met a singular matrix at an npn base and crawled. The supply row runs at
37 C, where the sweep converged at every corner. In a scratch run with no time bound the
deck found the point after 29 minutes and read 2.31 C. Swept down from 1.32 V, with the
guesses taken at 1.32 V, the same deck converged there in 40 s and read the same 2.31 C,
and at slow_cold and 70 C it gave the upward sweep's figures to 0.0001 C. Swept down, it
went into gmin stepping at typical and at fast_hot, both at 37 C, and had not finished
after 4 minutes, where the upward sweep converges. Neither direction serves every corner
within the bench's bound, so the case stands in the pending list with its figure.

Trim search stalled in gmin stepping at 1.32 V
----------------------------------------------

The first cut of the trim bench read each supply's end at 30, 37 and 45 C, as a sweep of
the two ends and an operating point at 37 C. Every DC analysis starts from the guesses,
and for seed 4004's first sample at typical the operating point at 1.32 V and 37 C was
still in dynamic gmin stepping after 600 s, where the sweep at 30 and 45 C before it had
converged in seconds. Each end of the supply is now one sweep from 30 to 45 C in 1 C
steps, which reaches 37 C by continuation, so each sample starts two fewer analyses from
the guesses. An analysis that fails or runs past its bound (120 s and 15 s
a point) gives way to a transient from rest at each point, and the sample's figures count
each such sweep.

Transient operating point under a temperature sweep
---------------------------------------------------

The first fallback set optran and ran the point as ``dc temp 37 37 1``, which ran past
300 s on the sample above, while ``op`` with optran at ``option temp=37`` found the same
point in 13 s and read the same output to seven digits as the sweep from the guesses. The
fallback now runs ``op`` at each point's own temperature.

Notch at the corners of the macro's tie ring
--------------------------------------------

The first tie ring of the macro was four ptap1 strips that met end to end. The kit's cell
stops its Metal1 0.16 um short of each end, so each corner held a notch of 0.05 um and
the deck reported M1.b four times. A Metal1 patch now spans each corner, and the strips
still meet end to end, since overlapping strips would have put the contacts of two cells
under 0.18 um apart.

vss pin cut off by the ring
---------------------------

With the two blocks' lower edges level, the first macro script kept its vss jog 4 um below
the core, which put it below the tie ring and past the macro's edge. The vss pin column
then ran from the edge up to a point below its own start, so the pin's label sat on a
stub that the jog did not reach. LVS found the port vss without the blocks' vss devices,
the deck reported M3.a and V3.c1 at the jog, and the LEF gave the vss pin a 10 nm square.
The jog now sits halfway between the blocks and the ring, and the ring joins vss on the
core's column, clear of the pin, because a via on the pin had ended the pin's shape in
Magic's LEF short of the edge.

Track time twice the estimate
-----------------------------

The design review estimated about 1 us for the outputs to return within 0.1 C after the
ADC reconnects an emptied 2 pF capacitor, from the output pole alone. The sampling bench
reads 1.5 to 2.45 us. Each output carries about 2 pF of its own, so the reconnection drops
outp by 389 mV within 4 ns at typical and 37 C. The step couples into ``load_gate``, which
falls 205 mV and recovers through the limiter with a 12.6 mV overshoot, and into ``ibe1``
and ``ibe8``, which fall 27 and 18 mV and recover unequally over about 0.5 us. In scratch
runs with ``load_gate`` held by a source the figure fell from 2.24 to 1.11 us at typical
and 37 C, and with the npn nodes held from 2.28 to 1.36 us at slow_cold and 0 C. The
circuit is unchanged, and the datasheet gives the track time that the ADC must allow.
