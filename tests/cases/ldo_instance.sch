v {xschem version=3.4.7 file_version=1.2
* Test schematic: one ldo symbol with a port pin on each of its nets
}
G {}
K {}
V {}
S {}
E {}
C {ldo.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -120 3 0 {name=p1 lab=vdd}
C {opin.sym} 120 -40 0 0 {name=p2 lab=vout}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=vsense}
C {ipin.sym} -120 -60 0 0 {name=p4 lab=vref}
C {iopin.sym} 0 120 1 0 {name=p5 lab=vss}
C {iopin.sym} 40 -120 3 0 {name=p6 lab=dvdd}
C {ipin.sym} -120 0 0 0 {name=p7 lab=pd}
C {ipin.sym} -120 20 0 0 {name=p8 lab=shed0}
C {ipin.sym} -120 40 0 0 {name=p9 lab=shed1}
C {ipin.sym} -120 60 0 0 {name=p10 lab=shed2}
C {opin.sym} 120 40 0 0 {name=p11 lab=bias_ok}
