impedance: differential output impedance of outp - outn with the 2 pF loads on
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

* test current of 1 A, into outp and out of outn, so that v(outp, outn) reads in ohms
itest outn outp dc 0 ac 1

.control
* operating point from rest, see nodeset.inc
optran 0 0 0 50n 40u 0
op
let supply_current_op = -i(vsupply)
let load_drop_op = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
ac dec 20 1 1g
let impedance = mag(v(outp) - v(outn))
let supply_current = impedance * 0 + op1.supply_current_op
let load_drop = impedance * 0 + op1.load_drop_op
set wr_singlescale
set wr_vecnames
wrdata impedance.dat impedance supply_current load_drop
.endc
.end
