v {xschem version=3.4.7 file_version=1.2
* Test schematic: one ldo symbol with a port pin on each of its nets
}
G {}
K {}
V {}
S {}
E {}
C {ldo.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=vdd}
C {opin.sym} 120 0 0 0 {name=p2 lab=vout}
C {ipin.sym} -120 20 0 0 {name=p3 lab=vsense}
C {ipin.sym} -120 -20 0 0 {name=p4 lab=vref}
C {iopin.sym} 0 80 1 0 {name=p5 lab=vss}
