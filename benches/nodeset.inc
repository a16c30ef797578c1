* operating-point guesses for the bias loops and the npn stacks, at their typical 37 C values
* Give every loop node a guess, so that Newton converges from it directly. With guesses on
* some nodes only, it failed on nearly every mismatch sample, and the stepping that took over
* ran for 2 to over 7 minutes on a few of them, after NaN in the npn thermal limiter or without.
.nodeset v(xdut.xbias.multiplier_gate_p)={vdd-0.462} v(xdut.xbias.multiplier_gate_n)=0.173
.nodeset v(xdut.xbias.multiplier_cascode)=0.369 v(xdut.xbias.wide_drain)=0.227 v(xdut.xbias.multiplier_source)=0.064
.nodeset v(xdut.xbias.reference_gate_p)={vdd-0.411} v(xdut.xbias.cascode_gate)=0.496
.nodeset v(xdut.xbias.ptat_gate)=0.239 v(xdut.xbias.ptat_source)=0.108 v(xdut.xbias.sparse_drain)=0.246
.nodeset v(xdut.load_gate)={min(vdd,1.106)} v(xdut.xbias.limit_base)=0.557
.nodeset v(xdut.xbias.limit_mirror)={vdd-0.423} v(xdut.xbias.limit_drive)={vdd-0.444}
.nodeset v(xdut.xbias.limit_sink_gate)=0.256 v(xdut.xbias.limit_sink)=0.259
.nodeset v(xdut.ibe1)=0.603 v(xdut.ibe8)=0.546 v(xdut.xcore.emitter)=0.037
.nodeset v(xdut.itail)=0.357 v(xdut.xcore.tail)=0.360
