v {xschem version=3.4.7 file_version=1.2
* Test input: cells/ldo.sym with the direction of vsense left out
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path ldo.spice])"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 120 0 100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 -20 -100 -20 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vout dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vsense}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vref dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vout} 94 -6 0 1 0.2 0.2 {}
T {vsense} -94 14 0 0 0.2 0.2 {}
T {vref} -94 -26 0 0 0.2 0.2 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 104 -84 0 0 0.2 0.2 {}
