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
0 C and 1.08 V. The tail, a wide device in weak inversion, keeps its room at 70 C without
the lift. The lift resistor is now 3.5 kOhm (21 mV), the pair is 6000 um2 per side in weak
inversion so that the loads need less overdrive for the gain, and the loads are wide
fingers.

Tail mirror input near saturation when hot
------------------------------------------

With a replica at the pair's current density on the eight-unit node, the mirror input
kept only 48 mV above saturation at fast, 70 C. The tail now runs at 6.25 uA per square,
and the replica is a full copy of the one-unit pair device on that side's node. The
replica's gate sits above the tail node, so it runs in triode, and it still holds the
mirror input within about 20 mV of the tail node.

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
