limiter: load_gate after a step of the load current, showing the limiter loop stable
.include ../spice/tsense.spice
.include constants.inc
.param guess_vdd={vdd}
.include nodeset.inc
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

* second macro
* Run a copy at 1.32 V, where the limiter regulates at every corner, because at slow_cold
* 1.08 V the first is in dropout and its step response shows no loop.
.param high_vdd=1.32
.include nodeset_high.inc
vsupply_high vdd_high 0 {high_vdd}
ren_high vdd_high en_high 1k
rtrimhigh_high vdd_high trim3_high 1k
rtrimlow_high trimlow_high 0 1k
xhigh vdd_high 0 en_high trim3_high trimlow_high trimlow_high trimlow_high outp_high outn_high tsense
xloadp_high outp_high 0 cap_cmim w=36.5u l=36.5u
xloadn_high outn_high 0 cap_cmim w=36.5u l=36.5u
istep_high xhigh.load_gate 0 pulse(0 1u 5u 10n 10n 20u 1)

.control
op
let supply_current_op = -i(vsupply)
let load_drop_op = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
let supply_current_high_op = -i(vsupply_high)
let load_drop_high_op = v(xhigh.load_gate) - (v(outp_high) + v(outn_high)) / 2
tran 5n 45u
let load_gate = v(xdut.load_gate)
* the pass device's source and gate, read from nets for its headroom
let supply = v(vdd)
let drive = v(xdut.xbias.limit_drive)
let supply_current = load_gate * 0 + op1.supply_current_op
let load_drop = load_gate * 0 + op1.load_drop_op
let load_gate_high = v(xhigh.load_gate)
let supply_high = v(vdd_high)
let drive_high = v(xhigh.xbias.limit_drive)
let supply_current_high = load_gate * 0 + op1.supply_current_high_op
let load_drop_high = load_gate * 0 + op1.load_drop_high_op
set wr_singlescale
set wr_vecnames
wrdata limiter.dat load_gate supply drive supply_current load_drop load_gate_high supply_high drive_high supply_current_high load_drop_high
.endc
.end
