v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include build/netlist/tia.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -18 -6 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {in} -55 -6 0 0 0.2 0.2 {}
T {out} 30 -6 0 0 0.2 0.2 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
