* operating-point guesses near the running state
* The npn self-heating limiter can return NaN during gmin stepping from a poor guess,
* and the operating point then hangs, so every DC deck starts from these levels.
.nodeset v(xdut.ibe1)=0.60 v(xdut.ibe8)=0.54 v(xdut.itail)=0.36
.nodeset v(xdut.xcore.emitter)=0.02 v(xdut.xcore.tail)=0.35 v(xdut.xcore.mirror)=0.35
.nodeset v(outp)={vdd-0.365} v(outn)={vdd-0.476}
.nodeset v(xdut.xbias.multiplier_gate_p)={vdd-0.474} v(xdut.xbias.multiplier_gate_n)=0.18
.nodeset v(xdut.xbias.reference_gate_p)={vdd-0.412} v(xdut.xbias.cascode_gate)=0.50
.nodeset v(xdut.xbias.ptat_gate)=0.21 v(xdut.xbias.ptat_source)=0.11
