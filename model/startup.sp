startup: the bias block alone after en rises, at the corner's temperature
.include hold.inc
.include held_bias.inc
.param guess_vdd={vdd + supply_offset}
.include ../benches/nodeset_bias.inc

vsupply vdd 0 {vdd + supply_offset}
ven enable 0 pwl 0 0 1u 0 1.01u {vdd + supply_offset}
ren enable en 1k
xdut vdd en ibe1_hold ibe8_hold itail_hold load_per_tail held_bias

.control
save v(en) i(v.xdut.vmeasure_ibe1) i(v.xdut.vmeasure_ibe8) i(v.xdut.vmeasure_itail) v(xdut.load_gate)
tran 0.05u 100u
let en = v(en)
let ibe1 = i(v.xdut.vmeasure_ibe1)
let ibe8 = i(v.xdut.vmeasure_ibe8)
let itail = i(v.xdut.vmeasure_itail)
let load_gate = v(xdut.load_gate)
set wr_singlescale
set wr_vecnames
wrdata startup.dat en ibe1 ibe8 itail load_gate
.endc
.end
