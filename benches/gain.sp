gain: small-signal differential gain at the delta-VBE operating point
.include ../spice/tsense.spice
.include constants.inc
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

* test currents with no DC part, of opposite sign into the two npn nodes
iacone 0 xdut.ibe1 dc 0 ac 1n
iaceight xdut.ibe8 0 dc 0 ac 1n

.control
op
let tail_op = @n.xdut.xcore.xtail.nsg13_lv_nmos[ids]
let pair_margin_v = @n.xdut.xcore.xpair1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xpair1.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xdut.xcore.xtail.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtail.nsg13_lv_nmos[vdss]
print pair_margin_v tail_margin_v
ac dec 5 1 1k
let gain = mag((v(outp) - v(outn)) / (v(xdut.ibe1) - v(xdut.ibe8)))
let tail = gain * 0 + op1.tail_op
set wr_singlescale
set wr_vecnames
wrdata gain.dat gain tail
.endc
.end
