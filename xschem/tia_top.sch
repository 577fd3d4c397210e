v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tia.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 120 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p4 lab=vss}
N -120 0 -80 0 {lab=in}
N 80 0 120 0 {lab=out}
N 0 -100 0 -60 {lab=vdd}
N 0 60 0 100 {lab=vss}
