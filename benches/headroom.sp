headroom: saturation margins and inversion level at the operating point, schematic only
.include ../spice/tsense.spice
.param vdd=1.2

* trim code 8 (1000) is nominal; make headroom sets 0 and 15 too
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

.control
* operating point from rest, see nodeset.inc
optran 0 0 0 50n 40u 0
op
let pair_margin_v = @n.xdut.xcore.xpair1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xpair1.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xdut.xcore.xtail.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtail.nsg13_lv_nmos[vdss]
let pair8_margin_v = @n.xdut.xcore.xpair8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xpair8.nsg13_lv_nmos[vdss]
let load1_margin_v = @n.xdut.xcore.xload1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xload1.nsg13_lv_nmos[vdss]
let load8_margin_v = @n.xdut.xcore.xload8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xload8.nsg13_lv_nmos[vdss]
let mirror_margin_v = @n.xdut.xcore.xmirror.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmirror.nsg13_lv_nmos[vdss]
* gm UT / ID of the one-unit pair device shows that its inversion level holds over temperature
let pair_gm_ut_over_id = @n.xdut.xcore.xpair1.nsg13_lv_nmos[gm] / @n.xdut.xcore.xpair1.nsg13_lv_nmos[ids] * 8.617333e-5 * @n.xdut.xcore.xpair1.nsg13_lv_nmos[tk]
print pair_margin_v pair8_margin_v load1_margin_v load8_margin_v tail_margin_v mirror_margin_v pair_gm_ut_over_id
.endc
.end
