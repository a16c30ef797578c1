circuit: the whole macro over temperature at one supply and trim code, for comparison with the model
.include ../spice/tsense.spice
* case.inc sets the supply and the trim code
.include case.inc
.param guess_vdd={supply}
.include ../benches/nodeset.inc

vsupply vdd 0 {supply}
ren vdd en 1k
vtrim3 trim3_level 0 {supply * floor(code / 8)}
vtrim2 trim2_level 0 {supply * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_level 0 {supply * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_level 0 {supply * (code - 2 * floor(code / 2))}
rtrim3 trim3_level trim3 1k
rtrim2 trim2_level trim2 1k
rtrim1 trim1_level trim1 1k
rtrim0 trim0_level trim0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn) v(xdut.load_gate) i(vsupply)
dc temp 0 70 1
let outp = v(outp)
let outn = v(outn)
let supply_current = -i(vsupply)
let load_drop = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata circuit.dat outp outn supply_current load_drop
.endc
.end
