v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 100 -80 100 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PG dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=PC dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=NB dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=C1 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=C2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=DB dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=IADC dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=FG dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=R1N dir=inout}
T {@symname} -30 -140 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {VDD} -75 -107 0 0 0.2 0.2 {}
T {VSS} -75 93 0 0 0.2 0.2 {}
T {PG} -75 -47 0 0 0.2 0.2 {}
T {PC} 55 -67 0 0 0.2 0.2 {}
T {NB} 55 -27 0 0 0.2 0.2 {}
T {C1} 55 13 0 0 0.2 0.2 {}
T {C2} 55 33 0 0 0.2 0.2 {}
T {DB} 55 53 0 0 0.2 0.2 {}
T {IADC} 45 73 0 0 0.2 0.2 {}
T {FG} -75 33 0 0 0.2 0.2 {}
T {R1N} -75 53 0 0 0.2 0.2 {}
