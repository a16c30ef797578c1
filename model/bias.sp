bias: the bias block alone over temperature
* hold.inc sets supply_offset, the held voltages and load_per_tail at each temperature
.include hold.inc
.include held_bias.inc
.param guess_vdd={vdd + supply_offset}
* The guesses name the whole macro's nodes, so the block sits in xdut.
.include ../benches/nodeset_bias.inc

vsupply vdd 0 {vdd + supply_offset}
ven en 0 {vdd + supply_offset}
xdut vdd en ibe1_hold ibe8_hold itail_hold load_per_tail held_bias

.control
save i(v.xdut.vmeasure_ibe1) i(v.xdut.vmeasure_ibe8) i(v.xdut.vmeasure_itail) v(xdut.load_gate)
dc temp 0 70 10
let ibe1 = i(v.xdut.vmeasure_ibe1)
let ibe8 = i(v.xdut.vmeasure_ibe8)
let itail = i(v.xdut.vmeasure_itail)
let load_gate = v(xdut.load_gate)
set wr_singlescale
set wr_vecnames
wrdata bias.dat ibe1 ibe8 itail load_gate
.endc
.end
