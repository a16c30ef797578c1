* operating-point guesses for the reference loops and the npn stacks
* The npn thermal limiter can take NaN from a poor guess, after which gmin stepping fails
* and source stepping takes minutes. Guesses on the npn nodes, at their 37 C values, brought
* two such mismatch samples down from over 3 and 5.5 minutes to 2 s.
.nodeset v(xdut.xbias.multiplier_gate_p)={vdd-0.467} v(xdut.xbias.multiplier_gate_n)=0.18
.nodeset v(xdut.xbias.multiplier_cascode)=0.37
.nodeset v(xdut.xbias.reference_gate_p)={vdd-0.412} v(xdut.xbias.cascode_gate)=0.50
.nodeset v(xdut.xbias.ptat_gate)=0.24 v(xdut.xbias.ptat_source)=0.11
.nodeset v(xdut.load_gate)={min(vdd,1.12)} v(xdut.xbias.limit_base)=0.62
.nodeset v(xdut.ibe1)=0.61 v(xdut.ibe8)=0.555 v(xdut.xcore.emitter)=0.037
