core: the core alone, driven by ideal currents and a load_gate level
* drive.inc sets the currents in uA and the load_gate level in V at each temperature, and
* the trim code and the step that this run applies
.include drive.inc
.include ../benches/nodeset_core.inc

* The guesses name the whole macro's nodes, so the core sits in xdut.
.subckt driven_core vdd ibe1_current ibe8_current itail_current load_gate_level trim3 trim2 trim1 trim0
+ outp outn
xcore vdd 0 load_gate ibe1 ibe8 itail trim3 trim2 trim1 trim0 outp outn tsense_core
bibe1 0 ibe1 i={emitter_scale * 1e-6} * v(ibe1_current)
bibe8 0 ibe8 i={emitter_scale * 1e-6} * v(ibe8_current)
bitail 0 itail i={tail_scale * 1e-6} * v(itail_current)
vmeasure_load_gate load_gate load_gate_held 0
bload_gate load_gate_held 0 v=v(load_gate_level) + {load_gate_step}
ioutput 0 outp {output_current}
.ends driven_core

vsupply vdd 0 {vdd}
vtrim3 trim3 0 {vdd * floor(code / 8)}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
xdut vdd ibe1_current ibe8_current itail_current load_gate_level trim3 trim2 trim1 trim0 outp outn driven_core

.control
save v(xdut.ibe1) v(xdut.ibe8) v(xdut.itail) i(v.xdut.vmeasure_load_gate) v(outp) v(outn)
dc temp 0 70 10
let ibe1_voltage = v(xdut.ibe1)
let ibe8_voltage = v(xdut.ibe8)
let itail_voltage = v(xdut.itail)
let load_gate_current = -i(v.xdut.vmeasure_load_gate)
let delta_vbe = v(xdut.ibe1) - v(xdut.ibe8)
let differential = v(outp) - v(outn)
let common_mode = (v(outp) + v(outn)) / 2
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata core.dat ibe1_voltage ibe8_voltage itail_voltage load_gate_current delta_vbe differential common_mode
+ outp outn
.endc
.end
