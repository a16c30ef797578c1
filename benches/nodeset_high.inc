* the guesses of nodeset_bias.inc and nodeset_core.inc for the limiter bench's second macro, on high_vdd
.nodeset v(xhigh.xbias.multiplier_gate_p)={high_vdd-0.462} v(xhigh.xbias.multiplier_gate_n)=0.173
.nodeset v(xhigh.xbias.multiplier_cascode)=0.369 v(xhigh.xbias.wide_drain)=0.227 v(xhigh.xbias.multiplier_source)=0.064
.nodeset v(xhigh.xbias.reference_gate_p)={high_vdd-0.411} v(xhigh.xbias.cascode_gate)=0.496
.nodeset v(xhigh.xbias.shield_gate_p)={high_vdd-0.680} v(xhigh.xbias.ptat_drain_p)={high_vdd-0.290}
.nodeset v(xhigh.xbias.cascode_drain_p)={high_vdd-0.290} v(xhigh.xbias.itail_drain_p)={high_vdd-0.290}
.nodeset v(xhigh.xbias.ptat_gate)=0.239 v(xhigh.xbias.ptat_source)=0.108 v(xhigh.xbias.sparse_drain)=0.267
.nodeset v(xhigh.load_gate)={min(high_vdd,1.106)} v(xhigh.xbias.limit_resistor_top)={min(high_vdd,1.106)}
.nodeset v(xhigh.xbias.limit_base)=0.557
.nodeset v(xhigh.xbias.limit_mirror)={high_vdd-0.423}
.nodeset v(xhigh.xbias.limit_drive)={high_vdd < 1.15 ? 0.11 : high_vdd-0.444}
.nodeset v(xhigh.xbias.limit_sink)={high_vdd < 1.15 ? 0.11 : 0.259} v(xhigh.xbias.limit_sink_gate)=0.256
.nodeset v(xhigh.ibe1)=0.603 v(xhigh.ibe8)=0.546 v(xhigh.xcore.emitter)=0.037
.nodeset v(xhigh.itail)=0.357 v(xhigh.xcore.tail)=0.360
