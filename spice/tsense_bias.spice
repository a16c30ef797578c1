.subckt tsense_bias vdd vss en ibe1 ibe8 itail load_gate

* enable inverter
xinverter_p disable en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, drives gates only
xinverter_n disable en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small, drives gates only

* multiplier pmos mirror
xmultiplier_mirror multiplier_cascode multiplier_gate_p vdd vdd sg13_lv_pmos w=25u l=10u ng=2 ; 2 units of 12.5u/10u at 1 uA each, same length as the outputs
xmultiplier_diode multiplier_gate_p multiplier_gate_p vdd vdd sg13_lv_pmos w=25u l=10u ng=2 ; same as the mirror side

* multiplier nmos ratio 8
xmultiplier_unit multiplier_gate_n multiplier_gate_n vss vss sg13_lv_nmos w=20u l=2u ng=2 ; inversion coefficient about 0.25 at 2 uA
xmultiplier_stack multiplier_cascode multiplier_cascode multiplier_gate_n vss sg13_lv_nmos w=20u l=2u ng=2 ; copy of the unit, biases the cascode gate one vgs above it
xmultiplier_cascode multiplier_gate_p multiplier_cascode wide_drain vss sg13_lv_nmos w=80u l=2u ng=8 ; holds the wide drain near 0.23 V so that the ratio does not follow vdd
xmultiplier_wide wide_drain multiplier_gate_n multiplier_source vss sg13_lv_nmos w=160u l=2u ng=16 ; 8 times the unit, 65 mV across the resistor at 37 C
xmultiplier_resistor multiplier_source resistor_foot vss rhigh w=0.5u l=10.1u b=0 ; 32 kOhm at 37 C for 2 uA a branch
* Open the resistor foot when disabled, because the wide device leaks 0.8 uA with its gate at vss at fast 70 C.
xmultiplier_switch resistor_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 160 Ohm in series with 32 kOhm

* emitter current outputs
xibe1 ibe1 multiplier_gate_p vdd vdd sg13_lv_pmos w=75u l=20u ng=6 ; 3 units at twice the length, four times the area against mismatch between the outputs
xibe8 ibe8 multiplier_gate_p vdd vdd sg13_lv_pmos w=75u l=20u ng=6 ; same as ibe1

* multiplier start-up
xmultiplier_pullup multiplier_sense disable vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 ; 30 to 90 nA over corners and supply
xmultiplier_sense multiplier_sense multiplier_gate_n vss vss sg13_lv_nmos w=4u l=2u ng=1 ; a fifth of the unit, 4 times the pull-up when running
* Pull the pmos gate to vss, not into the nmos gate, so that the sense device sees loop current and not kick current.
xmultiplier_kick multiplier_gate_p multiplier_sense vss vss sg13_lv_nmos w=0.3u l=5u ng=1 ; 6 to 12 uA at its peak
xmultiplier_sense_off multiplier_sense disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size

* reference pmos mirror
* Every reference device is six copies of its first size at six times the current, which
* cuts its mismatch and keeps its settling, since gate area and current grow together.
xreference_diode reference_gate_p reference_gate_p vdd vdd sg13_lv_pmos w=30u l=5u ng=6 ; 6 units of 5 um at 0.4 uA each, short so that its gate line settles fast
xreference_ptat ptat_drain_p reference_gate_p vdd vdd sg13_lv_pmos w=60u l=5u ng=12 ; 12 units
xreference_cascode cascode_drain_p reference_gate_p vdd vdd sg13_lv_pmos w=60u l=5u ng=12 ; 12 units

* output shields
* Cascode every mirror output, because with their drains on the load side the output
* conductance moved itail by 5 %/V and the output by 1.2 mV/V in regulation.
xreference_ptat_shield ptat_gate shield_gate_p ptat_drain_p vdd sg13_lv_pmos w=60u l=1u ng=12 ; one 5 um finger a mirror unit, short for a low vsg
xreference_cascode_shield cascode_gate shield_gate_p cascode_drain_p vdd sg13_lv_pmos w=60u l=1u ng=12 ; same as xreference_ptat_shield
xshield_diode shield_gate_p shield_gate_p vdd vdd sg13_lv_pmos w=2u l=12u ng=1 ; vsg 0.65 to 0.72 V over corners, leaves each mirror 0.13 V and each shield 0.12 V of margin at slow, 1.08 V
xshield_sink shield_gate_p ptat_gate vss vss sg13_lv_nmos w=7u l=12.5u ng=1 ; one dense unit, 0.8 uA

* ptat voltage from two current densities
xreference_dense ptat_gate ptat_gate vss vss sg13_lv_nmos w=42u l=12.5u ng=6 ; 12 units
xreference_sparse sparse_drain ptat_gate ptat_source vss sg13_lv_nmos w=336u l=12.5u ng=48 ; 8 times the dense one at half its current
xreference_shield reference_gate_p cascode_gate sparse_drain vss sg13_lv_nmos w=60u l=25u ng=6 ; keeps the sparse drain within 0.24 to 0.30 V, twice the length of its first size against the supply on its drain

* self-cascode pair
xreference_top cascode_gate cascode_gate ptat_source vss sg13_lv_nmos w=17.16u l=25u ng=6 ; inversion coefficient about 8, its width sets 2 uA at itail
xreference_bottom ptat_source cascode_gate vss vss sg13_lv_nmos w=17.16u l=25u ng=6 ; same as the top device

* tail current output
xitail itail_drain_p reference_gate_p vdd vdd sg13_lv_pmos w=25.8u l=5u ng=5 ; 5 units for 2 uA against the diode's 6, 3 % wider for the mirror's lower vds under its shield
xitail_shield itail shield_gate_p itail_drain_p vdd sg13_lv_pmos w=25u l=1u ng=5 ; same fingers as xreference_ptat_shield, 0.27 V of margin above the core's tail input at slow, 1.08 V

* reference start-up
xreference_pullup reference_sense disable vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 ; 30 to 90 nA over corners and supply
xreference_sense reference_sense cascode_gate vss vss sg13_lv_nmos w=3.6u l=25u ng=6 ; a fifth of the bottom device
xreference_kick reference_gate_p reference_sense ptat_gate vss sg13_lv_nmos w=1.8u l=20u ng=6 ; six times its first size, like the rest of the reference
xreference_sense_off reference_sense disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size

* disable clamps
xclamp_multiplier_p multiplier_gate_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, only holds a gate
xclamp_multiplier_n multiplier_gate_n disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
xclamp_reference_p reference_gate_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, only holds a gate
xclamp_cascode cascode_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
xclamp_ptat ptat_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size

* load gate limiter
* Hold the load gates about 0.5 V above one vbe instead of at vdd, because with the
* gates on vdd the outputs and the pair drains follow the supply and move the reading.
* Open the resistor's top and hold the npn base at vss when disabled, with their emitters on
* vss, because with the emitters opened instead the units floated at leakage with the base
* near vdd, and their thermal node took NaN at the en edge.
xlimit_resistor_switch limit_resistor_top disable load_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; about 4 kOhm in series with 526 kOhm, narrow because at 4 um the shutdown current read 88 nA at fast_hot 70 C
xlimit_base_off limit_base disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
xlimit_resistor limit_resistor_top limit_base vss rhigh w=0.5u l=166.7u b=0 ; 526 kOhm at 37 C, 0.53 V at four times the sink current
* Four diodes of eight units and a sense device of eight units set the level. With one unit
* each the area mismatch between sense and diodes spread load_gate by 52 mV.
xlimit_diode1 limit_base limit_base vss vss npn13G2 Nx=1 ; each group of eight carries the sense current
xlimit_diode2 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode3 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode4 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode5 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode6 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode7 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode8 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode9 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode10 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode11 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode12 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode13 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode14 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode15 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode16 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode17 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode18 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode19 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode20 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode21 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode22 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode23 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode24 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode25 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode26 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode27 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode28 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode29 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode30 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode31 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_diode32 limit_base limit_base vss vss npn13G2 Nx=1 ; same as xlimit_diode1
xlimit_sense1 limit_mirror limit_base vss vss npn13G2 Nx=1 ; eight units like each diode group, compared with the sink
xlimit_sense2 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense3 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense4 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense5 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense6 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense7 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_sense8 limit_mirror limit_base vss vss npn13G2 Nx=1 ; same as xlimit_sense1
xlimit_mirror_in limit_mirror limit_mirror vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; 0.27 uA, long for a steady ratio
xlimit_mirror_out limit_drive limit_mirror vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; same as xlimit_mirror_in
xlimit_reference limit_sink_gate multiplier_gate_p vdd vdd sg13_lv_pmos w=3.125u l=10u ng=1 ; a quarter of a multiplier unit, 0.25 uA
xlimit_sink_diode limit_sink_gate limit_sink_gate vss vss sg13_lv_nmos w=2u l=10u ng=1 ; 1 to 1 with the sink
xlimit_sink limit_sink limit_sink_gate vss vss sg13_lv_nmos w=2u l=10u ng=1 ; same as xlimit_sink_diode
xlimit_sink_cascode limit_drive cascode_gate limit_sink vss sg13_lv_nmos w=2u l=2u ng=1 ; keeps the sink drain near 0.26 V
xlimit_pass load_gate limit_drive vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; 11 uA at 25 mV overdrive, short for a fast drive node
xlimit_compensation limit_drive load_gate cap_cmim w=8u l=8u ; miller capacitor, splits the poles of the drive node and load_gate
xlimit_sink_off limit_sink_gate disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
xlimit_drive_off limit_drive disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
* Hold the pass device on until the multiplier runs, because the sink is off until
* then and load_gate would otherwise start at vss with every load off.
xlimit_drive_hold limit_drive multiplier_sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum size
.ends
