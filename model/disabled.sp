disabled: the whole macro with en low, whose outputs leakage alone sets
.include ../spice/tsense.spice

vsupply vdd 0 {vdd}
xdut vdd 0 0 vdd 0 0 0 outp outn tsense

.control
save v(outp) v(outn)
dc temp 0 70 10
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata disabled.dat outp outn
.endc
.end
