.subckt tsense_bias vdd vss en ibe1 ibe8 itail load_gate

* enable inverter
xinverter_p disable en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, drives gates only
xinverter_n disable en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, drives gates only

* multiplier pmos mirror
xmultiplier_mirror multiplier_cascode multiplier_gate_p vdd vdd sg13_lv_pmos w=25u l=10u ng=2 $ 2 units of 12.5u/10u at 1 uA each, same length as the outputs
xmultiplier_diode multiplier_gate_p multiplier_gate_p vdd vdd sg13_lv_pmos w=25u l=10u ng=2 $ same as the mirror side

* multiplier nmos ratio 8
xmultiplier_unit multiplier_gate_n multiplier_gate_n vss vss sg13_lv_nmos w=20u l=2u ng=2 $ inversion coefficient about 0.25 at 2 uA
xmultiplier_stack multiplier_cascode multiplier_cascode multiplier_gate_n vss sg13_lv_nmos w=20u l=2u ng=2 $ copy of the unit, biases the cascode gate one vgs above it
xmultiplier_cascode multiplier_gate_p multiplier_cascode wide_drain vss sg13_lv_nmos w=80u l=2u ng=8 $ holds the wide drain near 0.23 V so that the ratio does not follow vdd
xmultiplier_wide wide_drain multiplier_gate_n multiplier_source vss sg13_lv_nmos w=160u l=2u ng=16 $ 8 times the unit, 65 mV across the resistor at 37 C
xmultiplier_resistor multiplier_source resistor_foot vss rhigh w=0.5u l=10.1u b=0 $ 32 kOhm at 37 C for 2 uA a branch
* Open the resistor foot when disabled, because the wide device leaks 0.8 uA with its gate at vss at fast 70 C.
xmultiplier_switch resistor_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 160 Ohm in series with 32 kOhm

* emitter current outputs
xibe1 ibe1 multiplier_gate_p vdd vdd sg13_lv_pmos w=37.5u l=10u ng=3 $ 3 units, long so that 63 mV between the outputs moves the ratio below 0.2 %
xibe8 ibe8 multiplier_gate_p vdd vdd sg13_lv_pmos w=37.5u l=10u ng=3 $ same as ibe1

* multiplier start-up
xmultiplier_pullup multiplier_sense disable vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 $ 30 to 90 nA over corners and supply
xmultiplier_sense multiplier_sense multiplier_gate_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ a fifth of the unit, 4 times the pull-up when running
* Pull the pmos gate to vss, not into the nmos gate, so that the sense device sees loop current and not kick current.
xmultiplier_kick multiplier_gate_p multiplier_sense vss vss sg13_lv_nmos w=0.3u l=5u ng=1 $ 6 to 12 uA at its peak
xmultiplier_sense_off multiplier_sense disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size

* reference pmos mirror
xreference_diode reference_gate_p reference_gate_p vdd vdd sg13_lv_pmos w=5u l=5u ng=1 $ 0.4 uA unit, short so that its gate line settles fast
xreference_ptat ptat_gate reference_gate_p vdd vdd sg13_lv_pmos w=10u l=5u ng=2 $ 2 units
xreference_cascode cascode_gate reference_gate_p vdd vdd sg13_lv_pmos w=10u l=5u ng=2 $ 2 units

* ptat voltage from two current densities
xreference_dense ptat_gate ptat_gate vss vss sg13_lv_nmos w=7u l=12.5u ng=1 $ 2 units
xreference_sparse sparse_drain ptat_gate ptat_source vss sg13_lv_nmos w=56u l=12.5u ng=8 $ 8 times the dense one at half its current
xreference_shield reference_gate_p cascode_gate sparse_drain vss sg13_lv_nmos w=5u l=12.5u ng=1 $ keeps the sparse drain within 0.24 to 0.30 V over supply and corners

* self-cascode pair
xreference_top cascode_gate cascode_gate ptat_source vss sg13_lv_nmos w=2.86u l=25u ng=1 $ inversion coefficient about 8, its width sets 2 uA at itail
xreference_bottom ptat_source cascode_gate vss vss sg13_lv_nmos w=2.86u l=25u ng=1 $ same as the top device

* tail current output
xitail itail reference_gate_p vdd vdd sg13_lv_pmos w=25u l=5u ng=5 $ 5 units

* reference start-up
xreference_pullup reference_sense disable vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 $ 30 to 90 nA over corners and supply
xreference_sense reference_sense cascode_gate vss vss sg13_lv_nmos w=0.6u l=25u ng=1 $ a fifth of the bottom device
xreference_kick reference_gate_p reference_sense ptat_gate vss sg13_lv_nmos w=0.3u l=20u ng=1 $ 0.7 to 1.3 uA at its peak so that the ptat gate does not overshoot
xreference_sense_off reference_sense disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size

* disable clamps
xclamp_multiplier_p multiplier_gate_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, only holds a gate
xclamp_multiplier_n multiplier_gate_n disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size
xclamp_reference_p reference_gate_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, only holds a gate
xclamp_cascode cascode_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size
xclamp_ptat ptat_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size

* load gate limiter
* Hold the load gates about 0.5 V above one vbe instead of at vdd, because with the
* gates on vdd the outputs and the pair drains follow the supply and move the reading.
xlimit_resistor load_gate limit_base vss rhigh w=0.5u l=149u b=0 $ 470 kOhm at 37 C, 0.5 V at four times the sink current
* Switch off self-heating in the limiter npn, because with en low their emitter floats at
* zero current, the kit's thermal node then receives NaN and the transient stops at the en
* edge. At 0.3 uA each device heats by about 3 mK.
xlimit_diode1 limit_base limit_base limit_emitter vss npn13G2 Nx=1 selft=0 $ each diode carries the sense current, no self-heating at 0.3 uA
xlimit_diode2 limit_base limit_base limit_emitter vss npn13G2 Nx=1 selft=0 $ same as xlimit_diode1
xlimit_diode3 limit_base limit_base limit_emitter vss npn13G2 Nx=1 selft=0 $ same as xlimit_diode1
xlimit_diode4 limit_base limit_base limit_emitter vss npn13G2 Nx=1 selft=0 $ same as xlimit_diode1
xlimit_sense limit_mirror limit_base limit_emitter vss npn13G2 Nx=1 selft=0 $ one unit like each diode, compared with the sink, no self-heating at 0.3 uA
xlimit_switch limit_emitter en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ under 1 mV at 1.3 uA
xlimit_mirror_in limit_mirror limit_mirror vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ 0.27 uA, long for a steady ratio
xlimit_mirror_out limit_drive limit_mirror vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ same as xlimit_mirror_in
xlimit_reference limit_sink_gate multiplier_gate_p vdd vdd sg13_lv_pmos w=3.125u l=10u ng=1 $ a quarter of a multiplier unit, 0.25 uA
xlimit_sink_diode limit_sink_gate limit_sink_gate vss vss sg13_lv_nmos w=2u l=10u ng=1 $ 1 to 1 with the sink
xlimit_sink limit_sink limit_sink_gate vss vss sg13_lv_nmos w=2u l=10u ng=1 $ same as xlimit_sink_diode
xlimit_sink_cascode limit_drive cascode_gate limit_sink vss sg13_lv_nmos w=2u l=2u ng=1 $ keeps the sink drain near 0.26 V
xlimit_pass load_gate limit_drive vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ 11 uA at 25 mV overdrive, short for a fast drive node
xlimit_compensation limit_drive load_gate cap_cmim w=8u l=8u $ miller capacitor, splits the poles of the drive node and load_gate
xlimit_sink_off limit_sink_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size
xlimit_drive_off limit_drive disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size
* Hold the pass device on until the multiplier runs, because the sink is off until
* then and load_gate would otherwise start at vss with every load off.
xlimit_drive_hold limit_drive multiplier_sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size

.ends
