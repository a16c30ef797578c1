gain: small-signal differential gain at the delta-VBE operating point
.include ../spice/tsense.spice
* the core's own configuration lists only the core, so the deck brings the bias block
.include ../spice/tsense_bias.spice
.include constants.inc
.param vdd=1.2

* trim code 8 (1000) is nominal
.param trim=8
vsupply vdd 0 {vdd}
ren vdd en 1k
vtrim3 trimlevel3 0 {vdd*floor(trim/8)}
vtrim2 trimlevel2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trimlevel1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimlevel0 0 {vdd*(trim-2*floor(trim/2))}
rtrim3 trimlevel3 trim3 1k
rtrim2 trimlevel2 trim2 1k
rtrim1 trimlevel1 trim1 1k
rtrim0 trimlevel0 trim0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* test currents with no DC part, of opposite sign into the two npn nodes
iacone 0 xdut.ibe1 dc 0 ac 1n
iaceight xdut.ibe8 0 dc 0 ac 1n

.control
* operating point from rest, see nodeset.inc
optran 0 0 0 50n 40u 0
op
let supply_current_op = -i(vsupply)
let load_drop_op = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
ac dec 5 1 1k
let gain = mag((v(outp) - v(outn)) / (v(xdut.ibe1) - v(xdut.ibe8)))
let supply_current = gain * 0 + op1.supply_current_op
let load_drop = gain * 0 + op1.load_drop_op
set wr_singlescale
set wr_vecnames
wrdata gain.dat gain supply_current load_drop
.endc
.end
