startup: supply up with en low, then en rising once and the output settling
.include ../spice/tsense.spice
.include constants.inc
* Factor with KLU, as the enable bench does, for its speed at fast and 70 C.
.option klu
.param vdd=1.2

* supply ramp in 10 us with en low, then en rising at 20 us and 61 us of record after it
* The deck sets no guess on any inner net, since a layout fault removes every unlabelled
* net and a guess on an inner net can make a dead circuit look started.
vsupply vdd 0 pwl 0 0 10u {vdd}
ven enable 0 pwl 0 0 20u 0 20.01u {vdd}
ren enable en 1k
rtrimhigh vdd trim3 1k
rtrimlow trimlow 0 1k
xdut vdd 0 en trim3 trimlow trimlow trimlow outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(vdd) v(en) v(outp) v(outn) i(vsupply)
tran 0.1u 81u
let supply = v(vdd)
let en = v(en)
let out = v(outp) - v(outn)
let idd = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply en out idd
.endc
.end
