* guesses for the bias block's loops, shields and limiter
.nodeset v(xdut.xbias.multiplier_gate_p)={guess_vdd-0.462} v(xdut.xbias.multiplier_gate_n)=0.173
.nodeset v(xdut.xbias.multiplier_cascode)=0.369 v(xdut.xbias.wide_drain)=0.227 v(xdut.xbias.multiplier_source)=0.064
.nodeset v(xdut.xbias.reference_gate_p)={guess_vdd-0.411} v(xdut.xbias.cascode_gate)=0.496
.nodeset v(xdut.xbias.shield_gate_p)={guess_vdd-0.680} v(xdut.xbias.ptat_drain_p)={guess_vdd-0.290}
.nodeset v(xdut.xbias.cascode_drain_p)={guess_vdd-0.290} v(xdut.xbias.itail_drain_p)={guess_vdd-0.290}
.nodeset v(xdut.xbias.ptat_gate)=0.239 v(xdut.xbias.ptat_source)=0.108 v(xdut.xbias.sparse_drain)=0.267
.nodeset v(xdut.load_gate)={min(guess_vdd,1.106)} v(xdut.xbias.limit_resistor_top)={min(guess_vdd,1.106)}
.nodeset v(xdut.xbias.limit_base)=0.557
.nodeset v(xdut.xbias.limit_mirror)={guess_vdd-0.423}
.nodeset v(xdut.xbias.limit_drive)={guess_vdd < 1.15 ? 0.11 : guess_vdd-0.444}
.nodeset v(xdut.xbias.limit_sink)={guess_vdd < 1.15 ? 0.11 : 0.259} v(xdut.xbias.limit_sink_gate)=0.256
