supply: output over a 1.08 to 1.32 V supply
.include ../spice/tsense.spice
.include constants.inc
.param guess_vdd=1.08 ; the sweep's first point
.include nodeset.inc
.param vdd=1.2

* en and trim follow the swept supply, so no input rises above vdd
vsupply vdd 0 {vdd}
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn) v(xdut.load_gate) i(vsupply)
dc vsupply 1.08 1.32 0.01
let vout = v(outp) - v(outn)
let supply_current = -i(vsupply)
let load_drop = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
let load_gate = v(xdut.load_gate)
set wr_singlescale
set wr_vecnames
wrdata supply.dat vout supply_current load_drop load_gate
.endc
.end
