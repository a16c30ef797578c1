* operating-point guesses for the reference loops
* The npn and MOS models can return NaN during gmin stepping from a poor guess, and the
* operating point then hangs. Guesses on the loops alone converged where guesses on the
* npn and output nodes too did not.
.nodeset v(xdut.xbias.multiplier_gate_p)={vdd-0.467} v(xdut.xbias.multiplier_gate_n)=0.18
.nodeset v(xdut.xbias.multiplier_cascode)=0.37
.nodeset v(xdut.xbias.reference_gate_p)={vdd-0.412} v(xdut.xbias.cascode_gate)=0.50
.nodeset v(xdut.xbias.ptat_gate)=0.24 v(xdut.xbias.ptat_source)=0.11
.nodeset v(xdut.load_gate)={min(vdd,1.12)} v(xdut.xbias.limit_base)=0.62
