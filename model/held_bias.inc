* the bias block with its outputs held at the npn node voltages of the core
* The sink draws the core's load_gate current, which the core's tail mirror sets at
* load_per_tail times the itail output, so that it also follows itail during start-up.
.subckt held_bias vdd en ibe1_hold ibe8_hold itail_hold load_per_tail
xbias vdd 0 en ibe1 ibe8 itail load_gate tsense_bias
vmeasure_ibe1 ibe1 ibe1_hold 0
vmeasure_ibe8 ibe8 ibe8_hold 0
vmeasure_itail itail itail_hold 0
bsink load_gate 0 i=v(load_per_tail) * i(vmeasure_itail)
.ends held_bias
