.nodeset v(xdut.ibe1)=0.603 v(xdut.ibe8)=0.546 v(xdut.xcore.emitter)=0.037
.nodeset v(xdut.itail)=0.357 v(xdut.xcore.tail)=0.360
