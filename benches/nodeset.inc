* operating-point guesses for the two reference loops
* The npn and MOS models can return NaN during gmin stepping from a poor guess, and the
* operating point then hangs. Guesses on the loops alone converged where guesses on the
* npn and output nodes too did not.
.nodeset v(xdut.xbias.multiplier_gate_p)={vdd-0.474} v(xdut.xbias.multiplier_gate_n)=0.18
.nodeset v(xdut.xbias.reference_gate_p)={vdd-0.412} v(xdut.xbias.cascode_gate)=0.50
.nodeset v(xdut.xbias.ptat_gate)=0.21 v(xdut.xbias.ptat_source)=0.11
