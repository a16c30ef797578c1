trim: one mismatch sample, searched for its trim code at 37 C and read over temperature and supply
.include ../spice/tsense.spice
.include constants.inc
.param guess_vdd=1.2
.include nodeset.inc

* en and the trim bits follow the supply, each bit through a gain of 0 or 1 that the search alters
vsupply vdd 0 1.2
ren vdd en 1k
ecode3 code3 0 vdd 0 1
ecode2 code2 0 vdd 0 0
ecode1 code1 0 vdd 0 0
ecode0 code0 0 vdd 0 0
rtrim3 code3 trim3 1k
rtrim2 code2 trim2 1k
rtrim1 code1 trim1 1k
rtrim0 code0 trim0 1k
xdut vdd 0 en trim3 trim2 trim1 trim0 outp outn tsense
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u
.end
