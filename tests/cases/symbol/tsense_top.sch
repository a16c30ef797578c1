v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tsense.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -110 0 0 {name=p1 lab=supply}
C {iopin.sym} 0 110 0 0 {name=p2 lab=ground}
C {ipin.sym} -90 -60 0 0 {name=p3 lab=enable}
C {ipin.sym} -90 -20 0 0 {name=p4 lab=b3}
C {ipin.sym} -90 0 0 0 {name=p5 lab=b2}
C {ipin.sym} -90 20 0 0 {name=p6 lab=b1}
C {ipin.sym} -90 40 0 0 {name=p7 lab=b0}
C {opin.sym} 90 -20 0 1 {name=p8 lab=plus}
C {opin.sym} 90 20 0 1 {name=p9 lab=minus}
