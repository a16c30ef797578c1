.subckt tsense_bias vdd vss en ibe1 ibe8 itail

* enable inverter
xinverter_p disable en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, drives gates only
xinverter_n disable en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, drives gates only

* multiplier pmos mirror
xmultiplier_mirror multiplier_gate_n multiplier_gate_p vdd vdd sg13_lv_pmos w=50u l=20u ng=2 $ 2 units of 25u/20u at 1 uA each, same length as the outputs
xmultiplier_diode multiplier_gate_p multiplier_gate_p vdd vdd sg13_lv_pmos w=50u l=20u ng=2 $ same as the mirror side

* multiplier nmos ratio 8
xmultiplier_unit multiplier_gate_n multiplier_gate_n vss vss sg13_lv_nmos w=20u l=2u ng=2 $ inversion coefficient about 0.25 at 2 uA
xmultiplier_wide multiplier_gate_p multiplier_gate_n multiplier_source vss sg13_lv_nmos w=160u l=2u ng=16 $ 8 times the unit, 76 mV across the resistor at 37 C
xmultiplier_resistor multiplier_source resistor_foot vss rhigh w=0.5u l=12u b=0 $ 38 kOhm at 37 C for 2 uA a branch
* Open the resistor foot when disabled, because the wide device leaks 0.8 uA with its gate at vss at fast 70 C.
xmultiplier_switch resistor_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 160 Ohm in series with 38 kOhm

* emitter current outputs
xibe1 ibe1 multiplier_gate_p vdd vdd sg13_lv_pmos w=75u l=20u ng=3 $ 3 units, long so that 63 mV between the outputs moves the ratio below 0.2 %
xibe8 ibe8 multiplier_gate_p vdd vdd sg13_lv_pmos w=75u l=20u ng=3 $ same as ibe1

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
xreference_dense ptat_gate ptat_gate vss vss sg13_lv_nmos w=14u l=25u ng=1 $ 2 units
xreference_sparse sparse_drain ptat_gate ptat_source vss sg13_lv_nmos w=112u l=25u ng=8 $ 8 times the dense one at half its current
xreference_shield reference_gate_p cascode_gate sparse_drain vss sg13_lv_nmos w=10u l=25u ng=1 $ keeps the sparse drain within 0.24 to 0.30 V over supply and corners

* self-cascode pair
xreference_top cascode_gate cascode_gate ptat_source vss sg13_lv_nmos w=2.8u l=25u ng=1 $ inversion coefficient about 8, its width sets 2 uA at itail
xreference_bottom ptat_source cascode_gate vss vss sg13_lv_nmos w=2.8u l=25u ng=1 $ same as the top device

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

.ends
