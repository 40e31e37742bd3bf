v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path ldo.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -40 -120 -40 -100 {}
L 4 120 -40 100 -40 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -60 -100 -60 {}
L 4 0 100 0 120 {}
L 4 40 -120 40 -100 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 120 40 100 40 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vout dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vsense dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vref dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=dvdd dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=shed0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=shed1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=shed2 dir=in}
B 5 117.5 37.5 122.5 42.5 {name=bias_ok dir=out}
T {vdd} -40 -96 0 0 0.2 0.2 {hcenter=true}
T {vout} 94 -46 0 1 0.2 0.2 {}
T {vsense} -94 -46 0 0 0.2 0.2 {}
T {vref} -94 -66 0 0 0.2 0.2 {}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {dvdd} 40 -96 0 0 0.2 0.2 {hcenter=true}
T {pd} -94 -6 0 0 0.2 0.2 {}
T {shed0} -94 14 0 0 0.2 0.2 {}
T {shed1} -94 34 0 0 0.2 0.2 {}
T {shed2} -94 54 0 0 0.2 0.2 {}
T {bias_ok} 94 34 0 1 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 104 -124 0 0 0.2 0.2 {}
