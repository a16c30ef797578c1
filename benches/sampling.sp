sampling: the outputs tracking onto the ADC's sampling capacitors after a reset between samples
.include ../spice/tsense.spice
.include constants.inc
* Factor with KLU, as the enable and start-up benches do.
.option klu
.param vdd=1.2

vsupply vdd 0 {vdd}
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense

* switch drives, 2 ns edges through 1k
* The sampling switches open at 2 us and close at 2.12 us, and the reset runs from 2.01 to
* 2.11 us. Keep 8 ns between the edges so that the reset never shorts an output to vss.
vsample sample_source 0 pwl 0 {vdd} 2u {vdd} 2.002u 0 2.12u 0 2.122u {vdd}
vsample_bar sample_bar_source 0 pwl 0 0 2u 0 2.002u {vdd} 2.12u {vdd} 2.122u 0
vreset reset_source 0 pwl 0 0 2.01u 0 2.012u {vdd} 2.11u {vdd} 2.112u 0
rsample sample_source sample 1k
rsample_bar sample_bar_source sample_bar 1k
rreset reset_source reset 1k

* sampling switches
* The outputs settle at 0.58 to 0.84 V over the corners, on a supply down to 1.08 V, where an
* nmos alone adds hundreds of kilohms, so each switch is a transmission gate. It reads 70 to
* 1100 ohm at the settled levels, under 2.5 % of the outputs' 45 kohm.
xsamplep_n outp sample capp 0 sg13_lv_nmos w=8u l=0.13u ng=4 ; about 100 ohm near vss, where the recovery starts
xsamplep_p outp sample_bar capp vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; carries the settled level, 1.1 kohm with the nmos at 0.59 V and slow_cold
xsamplen_n outn sample capn 0 sg13_lv_nmos w=8u l=0.13u ng=4 ; same as xsamplep_n
xsamplen_p outn sample_bar capn vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; same as xsamplep_p

* sampling capacitors and their reset
xcapp capp 0 cap_cmim w=36.5u l=36.5u
xcapn capn 0 cap_cmim w=36.5u l=36.5u
xresetp capp reset 0 0 sg13_lv_nmos w=2u l=0.13u ; 320 to 450 ohm, under 1 ns with 2 pF against the 100 ns of reset
xresetn capn reset 0 0 sg13_lv_nmos w=2u l=0.13u ; same as xresetp

.control
save v(outp) v(outn) v(sample) v(xdut.load_gate) i(vsupply)
* operating point from rest with the capacitors connected, see nodeset.inc
optran 0 0 0 50n 40u 0
* At typical a 1 ns step moved the track time by 1.5 ns and took three times as long.
tran 5n 10u
let drive = v(sample)
let out = v(outp) - v(outn)
let supply_current = -i(vsupply)
let load_drop = v(xdut.load_gate) - (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata sampling.dat drive out supply_current load_drop
.endc
.end
