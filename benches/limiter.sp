limiter: load_gate after a step of the load current, showing the limiter loop stable
.include ../spice/tsense.spice
.include constants.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
ren vdd en 1k
rtrimhigh vdd trim3 1k
rtrimlow trimlow 0 1k
xdut vdd 0 en trim3 trimlow trimlow trimlow outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* a tenth of the load current drawn from load_gate between 5 and 25 us
istep xdut.load_gate 0 pulse(0 1u 5u 10n 10n 20u 1)

.control
* operating point from rest, see nodeset.inc
optran 0 0 0 50n 40u 0
op
let supply_current_op = -i(vsupply)
let load_drop_op = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
tran 5n 45u
let load_gate = v(xdut.load_gate)
* the pass device's source and gate, read from nets for its headroom
let supply = v(vdd)
let drive = v(xdut.xbias.limit_drive)
let supply_current = load_gate * 0 + op1.supply_current_op
let load_drop = load_gate * 0 + op1.load_drop_op
set wr_singlescale
set wr_vecnames
wrdata limiter.dat load_gate supply drive supply_current load_drop
.endc
.end
