* Two pass fingers on a vdd and a vout ladder, drawn by hand for the path resistance test
.subckt ldo vdd vout vsense vref vss
X0 vout__n1 gate vdd__n1 vdd__n1 sg13_hv_pmos w=10u l=0.45u
X1 vdd__n2 gate__n1 vout__n2 vdd__n2 sg13_hv_pmos w=10u l=0.45u
X2 gate vbias vdd__n1 vdd__n1 sg13_hv_pmos w=1u l=1u
Rw0 gate gate__n1 5
Rw1 vdd vdd__n1 0.1
Rw2 vdd__n1 vdd__n2 0.2x
Rw3 vout vout__n1 0.3
Rw4 vout__n1 vout__n2 0.4
Rw5 vss vss__n1 100
.ends
