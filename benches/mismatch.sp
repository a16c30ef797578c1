mismatch: one sample of the whole circuit
.include ../spice/tsense.spice
.include constants.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* one lone npn13G2 instance beside the macro shows the kit's spread per instance
ilone 0 lone 3u
xlone lone lone 0 0 npn13G2 Nx=1

.control
* operating point from rest, see nodeset.inc
optran 0 0 0 50n 40u 0
op
let vout = v(outp) - v(outn)
let supply_current = -i(vsupply)
let load_drop = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
let lone_vbe_mv = v(lone) * 1000
print lone_vbe_mv
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat vout supply_current load_drop
.endc
.end
