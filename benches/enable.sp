enable: start-up and settling under four enable sequences
.include ../spice/tsense.spice
.include constants.inc
* Factor with KLU, because the default sparse solver reorders this deck around small
* pivots at fast and 70 C and then runs ten times slower.
.option klu
.param vdd=1.2

* supply ramp in 10 us with en low, then en rising at 300 us
* Hold en low this long so that the shutdown current, read just before the edge, is
* leakage. At 20 us the node capacitances were still charging and read up to 37 times it.
vsupply1 vdd1 0 pwl 0 0 10u {vdd}
ven1 enable1 0 pwl 0 0 300u 0 300.01u {vdd}
ren1 enable1 enpin1 1k
rtrimhigh1 vdd1 trim31 1k
rtrimlow1 trimlow1 0 1k
xdut1 vdd1 0 enpin1 trim31 trimlow1 trimlow1 trimlow1 outp1 outn1 tsense
xloadp1 outp1 0 cap_cmim w=36.5u l=36.5u
xloadn1 outn1 0 cap_cmim w=36.5u l=36.5u

* en tied to vdd over a 1 us supply ramp
vsupply2 vdd2 0 pwl 0 0 1u {vdd}
ren2 vdd2 enpin2 1k
rtrimhigh2 vdd2 trim32 1k
rtrimlow2 trimlow2 0 1k
xdut2 vdd2 0 enpin2 trim32 trimlow2 trimlow2 trimlow2 outp2 outn2 tsense
xloadp2 outp2 0 cap_cmim w=36.5u l=36.5u
xloadn2 outn2 0 cap_cmim w=36.5u l=36.5u

* en tied to vdd over a 1 ms supply ramp
vsupply3 vdd3 0 pwl 0 0 1m {vdd}
ren3 vdd3 enpin3 1k
rtrimhigh3 vdd3 trim33 1k
rtrimlow3 trimlow3 0 1k
xdut3 vdd3 0 enpin3 trim33 trimlow3 trimlow3 trimlow3 outp3 outn3 tsense
xloadp3 outp3 0 cap_cmim w=36.5u l=36.5u
xloadn3 outn3 0 cap_cmim w=36.5u l=36.5u

* running, then en pulsed low for 2 us from 60 us
vsupply4 vdd4 0 pwl 0 0 10u {vdd}
ven4 enable4 0 pwl 0 0 10u {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd}
ren4 enable4 enpin4 1k
rtrimhigh4 vdd4 trim34 1k
rtrimlow4 trimlow4 0 1k
xdut4 vdd4 0 enpin4 trim34 trimlow4 trimlow4 trimlow4 outp4 outn4 tsense
xloadp4 outp4 0 cap_cmim w=36.5u l=36.5u
xloadn4 outn4 0 cap_cmim w=36.5u l=36.5u

.control
save v(vdd1) v(enpin1) v(outp1) v(outn1) i(vsupply1)
save v(vdd2) v(enpin2) v(outp2) v(outn2)
save v(vdd3) v(enpin3) v(outp3) v(outn3)
save v(vdd4) v(enpin4) v(outp4) v(outn4)
tran 0.2u 1.1m
let supply1 = v(vdd1)
let supply2 = v(vdd2)
let supply3 = v(vdd3)
let supply4 = v(vdd4)
let en1 = v(enpin1)
let en2 = v(enpin2)
let en3 = v(enpin3)
let en4 = v(enpin4)
let out1 = v(outp1) - v(outn1)
let out2 = v(outp2) - v(outn2)
let out3 = v(outp3) - v(outn3)
let out4 = v(outp4) - v(outn4)
let idd = i(vsupply1)
set wr_singlescale
set wr_vecnames
wrdata enable.dat supply1 en1 out1 supply2 en2 out2 supply3 en3 out3 supply4 en4 out4 idd
.endc
.end
