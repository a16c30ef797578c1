noise_spectrum: output noise density of outp - outn from 0.1 Hz to 100 kHz
.include ../spice/tsense.spice
.include constants.inc
.param guess_vdd={vdd}
.include nodeset.inc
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

* input-referred noise is not used, but .noise needs a source with an AC value
iacone 0 xdut.ibe1 dc 0 ac 1n

.control
op
let supply_current_op = -i(vsupply)
let load_drop_op = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
noise v(outp, outn) iacone dec 20 0.1 100k
setplot noise1
let density = onoise_spectrum
let supply_current = density * 0 + op1.supply_current_op
let load_drop = density * 0 + op1.load_drop_op
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat density supply_current load_drop
.endc
.end
