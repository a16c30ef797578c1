Layout
======

``layout/tsense_core.py`` and ``layout/tsense_bias.py`` draw ``tsense_core`` and
``tsense_bias`` from the kit's PCells (library SG13_dev) and write
``build/gds/tsense_core.gds`` and ``build/gds/tsense_bias.gds``. Both use the helpers in
``layout/rows.py``, which place rows of fingers on fixed tracks, the npn arrays, the
buses and the port labels. ``layout/tsense.py`` then builds the macro ``tsense`` from the
two blocks' GDS files into ``build/gds/tsense.gds``, and Magic writes its LEF abstract
``build/lef/tsense.lef`` (``layout/lef.tcl``). There is no router. ``make layout`` runs all
three scripts and Magic, and ``make layout-plot`` draws ``doc/img/tsense_layout.png``,
``doc/img/tsense_core_layout.png`` and ``doc/img/tsense_bias_layout.png``.

======== =============== ==========
Cell     Size (um)       Area
======== =============== ==========
tsense   520.1 x 444.4   231108 um2
core     214.0 x 436.8   93478 um2
bias     294.4 x 343.8   101219 um2
======== =============== ==========

Macro
-----

.. image:: img/tsense_layout.png

Floor plan
~~~~~~~~~~

The bias block stands on the left, mirrored so that its Metal3 buses face the core's
buses across a 4 um channel, and the core on the right. The two blocks' lower edges are
level. The space above the bias block, where the core's npn array stands 93 um higher,
and the tie ring make up the 36411 um2 of the macro beyond the two blocks' areas.

The script reads both GDS files into one layout. Each block script writes the kit's PCells
as plain cells numbered in its own order (``nmos``, ``nmos$1``), so the script renames a
cell of the second file whose name the first has taken, and then checks that each block's
cell in the macro holds the same kit cells, by name and drawn size, as the block's own
GDS. A clash joined by name would change a device's size and fail that check.

Straps
~~~~~~

The blocks are joined by straight Metal4 straps, each on the height of one block's own
strap to its bus, with a Via3 onto each block's Metal3 bus. Every strap crosses only the
bus channels and the gap between them.

.. list-table::
   :header-rows: 1

   * - Net
     - Strap
   * - ibe1, ibe8
     - two straps 0.4 um wide at a pitch of 0.8 um, each 64.1 um long, since each runs
       0.4 um past the outer of the two vias at both ends
   * - itail
     - 32.6 um at the core's tail row, with the bias block's Metal3 bus run down 131 um to
       it
   * - load_gate
     - 62.6 um onto the core's bus at the load row's drain track, so the loads' 10 uA
       enters the row at one point and divides along its track
   * - vdd, vss
     - 2 um wide, 17.6 and 40.1 um long, with three Via3 at each end, where both blocks'
       buses run

The start-up peak of about 80 uA and the running 36 uA reach the blocks through the 2 um
straps and the 0.8 um Metal3 buses.

Pins and ring
~~~~~~~~~~~~~

Every port is a Metal3 pin 0.8 um wide at the macro's lower edge, made by running its bus
down past the tie ring, and labelled (30/25) in the top cell. ``outp`` and ``outn`` run
side by side down their buses to their pins, both from the same height, each 265.8 um of
Metal3 from the top of its bus to the edge. A vss column stands between them and the trim
bits over the whole run of the trim buses and ends as the vss pin, and ``en`` lies 59 um
further left on the bias block's side. The pins' centres are given in the coordinates of
the GDS and the LEF, whose origin puts the macro's lower left corner at (-247.59,
-274.31). Every pin runs from the edge at y = -274.18 um.

======== ========= ============
Pin      x (um)    Direction
======== ========= ============
en       9.85      input
vdd      50.35     supply
trim3    68.65     input
trim2    70.15     input
trim1    71.65     input
trim0    73.15     input
vss      76.15     ground
outp     79.15     output
outn     80.65     output
======== ========= ============

The LEF gives its pins no DIRECTION and vdd and vss no USE POWER or USE GROUND, so the
chip's flow must declare vdd and vss as power and ground and take the directions from this
table.

A ring of ptap1 0.78 um wide runs 3 um outside both blocks and joins vss on the core's
vss column. Inside it the blocks keep their own row ties.

Metals
~~~~~~

The macro draws Metal1 to Metal4 over its area, and Metal5 and TopMetal1 only at the
bias block's capacitor. The LEF obstructs Metal1 to Metal4 over the macro and Metal5 and
TopMetal1 over the capacitor, so the chip's router may cross the macro on Metal5 away from
the capacitor, on TopMetal1 likewise, and on TopMetal2. A line that switches during a
reading should not cross the core's pair and load rows on Metal5, because it would couple
into the outputs through the Metal4 straps and Metal3 buses below.

Wiring capacitance of the top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top level adds little to the nets that it joins. Each figure is the capacitance on
the net, coupling included, in ``build/extracted/tsense.spice`` less that in the two
blocks' own extractions, from ``signoff extract`` on the macro's and the bias block's
configurations at commit 2fc2c14.

========== ============== ====================
Net        Top level (fF) Whole macro (fF)
========== ============== ====================
ibe1       10.7           1940.5
ibe8       10.8           1987.6
itail      18.7           254.1
load_gate  5.8            201.1
outp       5.2            218.4
outn       4.6            205.6
========== ============== ====================

Core
----

.. image:: img/tsense_core_layout.png

Floor plan
~~~~~~~~~~

From the top down the core holds the npn array, four rows of the input pair, the row of
the tail, mirror and replica, the row of loads and trim fingers, and two rows of trim
drivers with the emitter lift. Horizontal straps are Metal2 on fixed tracks, vertical
buses and the emitter columns are Metal3, and Metal1 only joins a device to its track.
Each net has one Metal3 bus in a channel left of the rows. The buses of ``ibe1`` and
``ibe8`` have one length.

npn array
~~~~~~~~~

The 576 npn13G2 units stand in a 24 x 24 array at a pitch of 6.0 x 6.5 um, made of
8 x 8 groups of 3 x 3 units with the one-unit instance at the centre of each group.
Both stacks share the array's centroid, and every one-unit instance has eight
eight-unit neighbours. A ring of 100 dummy units surrounds the array, each with its
collector, base and emitter on vss, so LVS drops them as shorted devices.

Each unit joins its collector to its base in Metal1. Every array row has an ``ibe1``
strap over the collectors and an ``ibe8`` strap over the bases, both 0.45 um wide and of
one length, and each unit has its Via1 under its own stack's strap. The emitters rise
through Via2 to one Metal3 column per array column, which ends on the ``emitter`` strap
below the array. The substrate rings of neighbouring units merge at this pitch, and
ptap1 ties in the merged rings between rows, at every third column, join them to a vss
strap in each gap.

MOS rows
~~~~~~~~

Each MOS finger is one PCell device with ng = 1, turned so that its channel length runs
vertically. Beside each gate the script adds a poly strip with contacts. The source and
drain strips jog down or up to the row's tracks, and the gate strip jogs down. Every
row has a tie strip at both edges with a strap on it, ptap1 and vss for NMOS rows, ntap1
and vdd for the PMOS row. Grown in 1 um steps on the GDS, the ties reach every point of
an N+ area within 19 um, the middle of the load and trim fingers being the farthest, and
every npn collector within 9 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers
   * - pair, four rows
     - 20 fingers of 6/25 um, ABBA along the first row and BAAB along the next, with a
       dummy at each end whose gate, source and drain are on vss
   * - tail
     - 5 tail, 2 mirror and 5 tail fingers of 4/25 um, then 16 replica fingers of 6/25 um
   * - loads
     - 4 load fingers of 7.965/25 um, then 30 trim fingers of 0.5/25 um, the two sides
       alternating
   * - drivers
     - 8 NMOS pull-downs of 0.5/0.5 um and the rhigh emitter lift, and below them 8 PMOS
       pull-ups in one NWell

Ports
~~~~~

Every port and the internal nets ``tail`` and ``emitter`` carry a Metal2 label (10/25)
in the top cell, on the first strap of the net next to its bus.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn on
   * - vdd
     - ntap1 straps of the PMOS driver row
   * - vss
     - tie straps, npn ring straps, dummies
   * - ibe1, ibe8
     - array straps, pair gates, replica gates (``ibe1``)
   * - emitter
     - emitter columns and the lift resistor
   * - load_gate
     - load gates and drains, trim finger drains, PMOS driver sources
   * - itail
     - tail and mirror gates, replica drain
   * - trim3 to trim0
     - driver gates
   * - outp, outn
     - pair drains, load and trim sources, NMOS driver sources
   * - tail
     - pair sources, tail drains

Bias block
----------

.. image:: img/tsense_bias_layout.png

Floor plan
~~~~~~~~~~

From the top down the bias block holds the limiter's npn array, four PMOS rows, seven
NMOS rows and two rows of start-up pull-ups. Each of its 31 nets has one Metal3 bus in the
channel on the left, and the rows use the core's tracks, ties and jogs. A strap ends just
past the last finger on its net, where the core's straps run across the whole row. The two
start-up sense nets take the buses nearest the rows, and their senses, kicks, clamps and
pull-ups sit in the four lowest rows, because the pull-ups charge the sense nodes with 30 to
90 nA after ``en`` rises.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers, left to right
   * - limiter mirrors, multiplier mirror
     - ``xlimit_reference``, the limiter's mirror pair and the shield diode, then the
       multiplier's mirror and diode (12.5/10 um) in ABBA with a dummy at each end
   * - emitter outputs
     - ``xibe1`` and ``xibe8`` (12.5/20 um), ABBA three times, dummies at the ends
   * - reference mirror
     - the 35 units of 5/5 um of the diode (6), the PTAT and cascode mirrors (12 each)
       and ``xitail`` (5), each device symmetric about the row's centre, with ``xitail``'s
       units at the centre and every sixth place from it
   * - switches and shields
     - the enable inverter's PMOS, two gate clamps, the limiter's resistor switch and the
       two pass fingers (L = 0.13 um), then the 29 shield units of 5/1 um in the mirror's
       order
   * - multiplier pair
     - eight wide fingers, the unit's two, eight wide fingers (10/2 um), dummies
   * - multiplier cascode
     - the limiter's sink cascode, then four cascode fingers, the stack's two and four more
   * - PTAT pair, two rows
     - the multiplier resistor (one 10.1 um segment) or the shield sink, then twelve
       sparse fingers, three dense and twelve sparse (7/12.5 um) in each row
   * - self-cascode
     - the limiter resistor, the six shield fingers (10/25 um), then the top and bottom
       devices (2.86/25 um) alternating
   * - start-up and sink
     - the multiplier's sense, the reference's six sense fingers, the multiplier's kick,
       the reference's six kicks, the limiter's sink pair and the compensation capacitor
   * - clamps
     - the enable inverter's NMOS, the resistor foot switch and nine pull-downs
   * - pull-ups, two rows
     - one 0.15/100 um finger a row

The 100 um pull-ups lie along their rows, so their channels stay within 20 um of the
rows' NWell ties. Their gate takes a poly pad above the middle of the channel. The
limiter's 526 kOhm resistor is seven straight rhigh segments of 23.71 um side by side,
joined end to end in Metal1, which is the schematic's 166.7 um less the length of the six
extra pairs of ends. The MIM capacitor's Metal5 plate drops to Metal1 through a stack of
vias at one corner, and its TopMetal1 plate reaches a TopVia1 and a second stack beside it.

Limiter npn array
~~~~~~~~~~~~~~~~~

The 40 npn13G2 units stand in an 8 x 5 array at the core's pitch of 6.0 x 6.5 um, inside a
ring of 30 dummies whose terminals are on vss. The middle row holds the 8 sense units.
The two rows above it and the two below hold the 32 diode units in eight 2 x 2 blocks,
each beside two sense units, so both groups share the array's centroid. Every diode unit joins its
collector to its base in Metal1 and has its Via1 under the ``limit_base`` strap over the
bases. A sense unit has its collector under the ``limit_mirror`` strap and its base under
the ``limit_base`` strap. The emitters rise to Metal3 columns that end on a vss strap
below the array, and ptap1 ties in the merged substrate rings join the rings to vss.

Bias block ports
~~~~~~~~~~~~~~~~

Every port carries a Metal2 label (10/25) in the top cell, on the first strap of its net
next to its bus.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn on
   * - vdd
     - ntap1 straps of the PMOS rows
   * - vss
     - ptap1 straps of the NMOS rows, the npn array's ring straps and emitters
   * - en
     - gates of the enable inverter, the PMOS clamps and the resistor foot switch
   * - ibe1, ibe8
     - drains of the emitter output row
   * - itail
     - drains of ``xitail``'s shields
   * - load_gate
     - drains of the pass fingers, the resistor switch's source, the capacitor's
       Metal5 plate

Checks
------

``signoff run`` runs the kit's KLayout deck with its extra rules on both blocks, in
``signoff/tsense_core.toml`` for the core and in ``signoff/tsense_bias.toml`` for both, and
on the macro drawn whole in ``signoff/tsense_macro.toml``, which also checks its LEF
against its layout.
The deck holds LU.b (every N+ area within 20 um of a substrate tie) and the wide-line
spacing rules.

The specification also asks for a script of the project's own that measures LU.b and the
wide-line spacing. That requirement is not met, and it stands in the pending list. The
sign-off's DRC already runs both rules from the kit's deck, and the project writes no
second check of what the sign-off checks. The core's tie distances given under MOS rows
were measured once on the GDS while drawing, and no committed script repeats that
measurement.

LVS merges parallel devices and drops shorted dummies. The extracted netlists in
``build/extracted/`` keep every finger and unit as its own instance, with no ``m``. The
core's holds each of its 676 npn13G2 units, 100 of them dummies, and each of its 166 MOS
fingers. The bias block's holds its 70 npn13G2 units, 30 of them dummies, and its 239 MOS
fingers, 221 as the schematic's ``ng`` counts them and 18 dummies, with the limiter
resistor's seven segments and the capacitor. The planted fault ``npn_position_swapped``
straps the one-unit instance at column 2, row 2 of the core to ``ibe8``, and LVS reports
63 one-unit emitters against 64. ``emitter_finger_swapped`` gives the bias block's
emitter output row ABBB in its last group, and LVS reports ``xibe1`` at 62.5 um and
``xibe8`` at 87.5 um against 75 um each.

Results of ``signoff run`` on these layouts in the clean-clone CI run at ea1f24d, where
all four configurations ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Core
     - Bias block
     - Macro
   * - drc
     - no violation
     - no violation
     - no violation
   * - lvs
     - 608 devices and 12 ports match
     - 93 devices and 7 ports match
     - 701 devices and 9 ports match
   * - lef
     -
     -
     - 9 pins on their nets' Metal3, no metal outside a pin or an obstruction
   * - area
     - 93478 um2
     - 101219 um2
     - 231108 um2
   * - wiring capacitance
     - 4991 fF
     - 3417 fF
     - 8462 fF
   * - row on the block
     - core_gain -1.29 % at slow_cold and 70 C to +1.41 % at fast_hot and 0 C
     - bias_startup 16.9 us at slow_cold and 70 C
     - macro_startup 16.9 us at slow_cold and 70 C
   * - planted faults
     - ``npn_position_swapped`` caught by lvs, ``trim_finger_swapped`` caught by
       core_gain at -6.85 %
     - ``emitter_finger_swapped`` caught by lvs, ``reference_kick_dead`` caught by
       bias_startup at 60.995 us
     - ``load_gate_via_missing`` caught by lvs, ``itail_strap_missing`` caught by
       macro_startup at 60.995 us

``load_gate_via_missing`` leaves the Via3 off the ``load_gate`` strap where it crosses the
core's bus, and LVS finds the core's loads on a net apart from the limiter's.
``itail_strap_missing`` leaves out the ``itail`` strap in the top-level netlist and the
macro script alike, so LVS matches, and the core's tail mirror gets no current. The
macro then never settles within the start-up record.

The wiring capacitance of the core's npn nodes is about twenty times the wire estimates
that its schematic once carried (60 fF and 100 fF), counting coupling 1.89 pF on
``ibe1`` and 1.93 pF on ``ibe8`` (``signoff extract``). ``ibe1``, with 64 units, carries
about as much as ``ibe8`` with 512, so most of it lies on the straps that the two share in
length and not on the units. In the bias block the gate lines of the interdigitated rows
carry the most, 883 fF on ``ptat_gate`` and 493 fF on each of ``cascode_gate`` and
``multiplier_gate_p``, and the start-up sense nodes 32 and 54 fF.

Rows before and after the bias block was drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first column is the clean-clone CI run at 8dc0210, with the bias block on its
schematic and wire estimates, the second the CI run at 8b84295 with both blocks
extracted.

.. list-table::
   :header-rows: 1

   * - Row, worst case
     - Bias schematic
     - Bias drawn
     - Change from
   * - settling
     - 15.4 us, slow_cold, 70 C
     - 16.8 us, slow_cold, 70 C
     - wiring on the bias nodes, the start-up sense nodes most (design notes, "Start-up
       slowed by the sense nodes' wiring")
   * - bias_startup
     - 15.4 us, slow_cold, 70 C
     - 16.9 us, slow_cold, 70 C
     - the same wiring
   * - supply_current
     - 36.0 uA
     - 36.0 uA
     - no change
   * - shutdown_current
     - 82.6 nA, fast_hot, 70 C
     - 81.1 nA, fast_hot, 70 C
     - the drawn fingers' junction areas in place of those that the kit's model
       estimates for the schematic
   * - mismatch, 30 seeds
     - 2.25 C
     - 2.47 C
     - the seeds draw afresh on the new netlist, and 400 samples at two other seeds give
       2.15 C against 2.21 C before
   * - limiter_stability
     - 0.32 %, fast_hot, 70 C
     - 1.62 %, fast_hot, 37 C
     - 74 fF of wiring on the limiter's mirror node and 68 fF on its drive node, which the
       schematic did not estimate
