* operating-point guesses for the bias loops and the npn stacks, at their typical 37 C values
* The including deck sets guess_vdd to the supply of its first operating point.
* Guess every loop node, so that Newton converges from it directly or after seconds of gmin
* stepping. With guesses on some nodes only, the stepping ran for 2 to over 7 minutes on a
* few mismatch samples, after NaN in the npn thermal limiter or without. The limiter's drive
* and sink nodes sit near 0.1 V in dropout at 1.08 V and near 0.64 and 0.26 V where the
* limiter regulates, and a guess at the wrong level stalled the deck, so they take the level
* that the starting supply gives.
.nodeset v(xdut.xbias.multiplier_gate_p)={guess_vdd-0.462} v(xdut.xbias.multiplier_gate_n)=0.173
.nodeset v(xdut.xbias.multiplier_cascode)=0.369 v(xdut.xbias.wide_drain)=0.227 v(xdut.xbias.multiplier_source)=0.064
.nodeset v(xdut.xbias.reference_gate_p)={guess_vdd-0.411} v(xdut.xbias.cascode_gate)=0.496
.nodeset v(xdut.xbias.ptat_gate)=0.239 v(xdut.xbias.ptat_source)=0.108 v(xdut.xbias.sparse_drain)=0.246
.nodeset v(xdut.load_gate)={min(guess_vdd,1.106)} v(xdut.xbias.limit_base)=0.557
.nodeset v(xdut.xbias.limit_mirror)={guess_vdd-0.423}
.nodeset v(xdut.xbias.limit_drive)={guess_vdd < 1.15 ? 0.11 : guess_vdd-0.444}
.nodeset v(xdut.xbias.limit_sink)={guess_vdd < 1.15 ? 0.11 : 0.259} v(xdut.xbias.limit_sink_gate)=0.256
.nodeset v(xdut.ibe1)=0.603 v(xdut.ibe8)=0.546 v(xdut.xcore.emitter)=0.037
.nodeset v(xdut.itail)=0.357 v(xdut.xcore.tail)=0.360
