v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=PG dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C2 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=OUT dir=out}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
T {VDD} -75 -67 0 0 0.2 0.2 {}
T {VSS} -75 53 0 0 0.2 0.2 {}
T {C1} -75 -27 0 0 0.2 0.2 {}
T {C2} -75 13 0 0 0.2 0.2 {}
T {PG} 55 -7 0 0 0.2 0.2 {}
T {OUT} 45 33 0 0 0.2 0.2 {}
