v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NPN core} -400 -1000 0 0 0.5 0.5 {}
T {QA (14 units, R1 in the emitter) and QB (2 units) carry equal collector currents from matched
cascoded sources, so R1 sees dVBE and IPTAT = dVBE/R1. The follower from C2 to NB supplies both
base currents, and half of them returns to IADC through the 2:1 beta mirror.} -400 -960 0 0 0.25 0.25 {}

C {iopin.sym} -400 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -680 0 1 {name=p4 lab=PC}
C {iopin.sym} -400 -640 0 1 {name=p5 lab=NB}
C {iopin.sym} -400 -600 0 1 {name=p6 lab=C1}
C {iopin.sym} -400 -560 0 1 {name=p7 lab=C2}
C {iopin.sym} -400 -520 0 1 {name=p8 lab=DB}
C {opin.sym} -300 -480 0 0 {name=p9 lab=IADC}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=FG}
C {iopin.sym} -400 -400 0 1 {name=p11 lab=R1N}

T {cascoded sources} 0 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MP_C1
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=MID_C1}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MC_C1
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -680 0 1 {name=l5 lab=MID_C1}
C {lab_pin.sym} -20 -650 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 -620 0 1 {name=l7 lab=C1}
C {lab_pin.sym} 20 -650 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -800 0 0 {name=MP_C2
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 -830 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -800 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 270 -770 0 1 {name=l11 lab=MID_C2}
C {lab_pin.sym} 270 -800 0 1 {name=l12 lab=VDD}
T {same unit, C2 branch} 290 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -650 0 0 {name=MC_C2
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 -680 0 1 {name=l13 lab=MID_C2}
C {lab_pin.sym} 230 -650 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 270 -620 0 1 {name=l15 lab=C2}
C {lab_pin.sym} 270 -650 0 1 {name=l16 lab=VDD}
T {same cascode} 290 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=MP_IADC
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -830 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -800 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 520 -770 0 1 {name=l19 lab=MID_IADC}
C {lab_pin.sym} 520 -800 0 1 {name=l20 lab=VDD}
T {same unit, copy for IADC} 540 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -650 0 0 {name=MC_IADC
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -680 0 1 {name=l21 lab=MID_IADC}
C {lab_pin.sym} 480 -650 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 520 -620 0 1 {name=l23 lab=IADC}
C {lab_pin.sym} 520 -650 0 1 {name=l24 lab=VDD}
T {same cascode; 0.43 V spare at slow
with the DAC in either state} 540 -680 0 0 0.2 0.2 {}
T {main unit: 400 um2, gm/ID 11 and VDSsat 0.14 V
at 0.27 uA (slow, -40 C)} 40 -880 0 0 0.2 0.2 {}
T {cascode: wide and short, weak inversion,
VDSsat 0.09 V at slow} 40 -600 0 0 0.2 0.2 {}

T {PC bias} 750 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -800 0 0 {name=MP_PC
l=25u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -830 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 730 -800 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 770 -770 0 1 {name=l27 lab=MID_PC}
C {lab_pin.sym} 770 -800 0 1 {name=l28 lab=VDD}
T {half unit, IPTAT/2} 790 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -650 0 0 {name=MC_PC
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -680 0 1 {name=l29 lab=MID_PC}
C {lab_pin.sym} 730 -650 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 770 -620 0 1 {name=l31 lab=PC}
C {lab_pin.sym} 770 -650 0 1 {name=l32 lab=VDD}
T {half cascode, same current density. If PG collapses
its VSG rises with the cascodes' own, which keeps
them conducting (no latch with C1 at VSS).} 790 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -500 0 0 {name=MN_PC
l=10u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -530 0 1 {name=l33 lab=PC}
C {lab_pin.sym} 730 -500 0 0 {name=l34 lab=PC}
C {lab_pin.sym} 770 -470 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 770 -500 0 1 {name=l36 lab=VSS}
T {14u/10u, drawn as two 7u fingers: at 6u the PG
sources fell to 10 mV above VDSsat at ss with bcs
passives; now 66 mV there and 86 mV at slow} 790 -520 0 0 0.2 0.2 {}

T {beta mirror} 1000 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -800 0 0 {name=MB_DIODE[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -830 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 -800 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 1020 -770 0 1 {name=l39 lab=DB}
C {lab_pin.sym} 1020 -800 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -800 0 0 {name=MB_OUT
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1270 -830 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1230 -800 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 1270 -770 0 1 {name=l43 lab=IADC}
C {lab_pin.sym} 1270 -800 0 1 {name=l44 lab=VDD}
T {one unit} 1290 -830 0 0 0.2 0.2 {}
T {2:1 in 2u/10u units. It carries 1 nA to 10 nA,
and a 10 % ratio error moves IADC by 0.01 %.} 1000 -740 0 0 0.2 0.2 {}

T {base follower} 1000 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MF
l=2u
w=100u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -530 0 1 {name=l45 lab=DB}
C {lab_pin.sym} 980 -500 0 0 {name=l46 lab=FG}
C {lab_pin.sym} 1020 -470 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 1020 -500 0 1 {name=l48 lab=VSS}
T {W/L 50 for a low VGS at 1 nA,
which keeps C2 below 1.39 V at slow.
Gate on its own port FG, joined to C2
above, so a bench can open this loop} 1040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -500 0 0 {name=C_FB
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1250 -530 0 1 {name=l49 lab=C2}
C {lab_pin.sym} 1250 -470 0 1 {name=l50 lab=NB}
T {0.5 pF: follower loop 63 to 67 deg, bias loop
69 to 71 deg at the three corners} 1270 -450 0 0 0.2 0.2 {}

T {collector clamps} 1500 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -500 0 0 {name=MC_LOW
l=2u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -530 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l52 lab=C2}
C {lab_pin.sym} 1520 -470 0 1 {name=l53 lab=C1}
C {lab_pin.sym} 1520 -500 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -500 0 0 {name=MC_HIGH
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1770 -530 0 1 {name=l55 lab=C1}
C {lab_pin.sym} 1730 -500 0 0 {name=l56 lab=C2}
C {lab_pin.sym} 1770 -470 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1770 -500 0 1 {name=l58 lab=VDD}
T {Both sit at VGS = C2 - C1 = 0 in operation and pass
less than 0.2 pA. MC_LOW (20u/2u, near the follower's
W/L) holds C1 up during start-up, which limits QA's
saturation and the wind-up of PG. MC_HIGH (2u/2u) stops
C1 floating up while the core is off.} 1500 -450 0 0 0.2 0.2 {}

T {NPN array} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QA[13:0]
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 20 -330 0 1 {name=l59 lab=C1}
C {lab_pin.sym} -20 -300 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 20 -270 0 1 {name=l61 lab=E1}
C {lab_pin.sym} 20 -300 0 1 {name=l62 lab=VSS}
T {14 units. Every NPN runs with self-heating off (selft=0): under 1 uW a device
heats by less than 10 mK, and the kit's thermal node made the whole
circuit's operating point fail} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -300 0 0 {name=QB[1:0]
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 270 -330 0 1 {name=l63 lab=C2}
C {lab_pin.sym} 230 -300 0 0 {name=l64 lab=NB}
C {lab_pin.sym} 270 -270 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 270 -300 0 1 {name=l66 lab=VSS}
T {2 units, ratio 7} 290 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=QL[13:0]
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 520 -330 0 1 {name=l67 lab=MID_IADC}
C {lab_pin.sym} 480 -300 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 520 -270 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 520 -300 0 1 {name=l70 lab=VSS}
T {Leakage replicas of QA. Their collector-substrate leakage
(85 pA a unit at 125 C) leaves the IADC branch as QA's leaves
C1. The collectors sit above the cascode, so the DAC does not
see their 0.3 pF. B and E on NB keep VCE near 0.9 V.} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=R1[3:0]
w=2e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -180 0 1 {name=l71 lab=E1,R1_1,R1_2,R1_3}
C {lab_pin.sym} 0 -120 0 1 {name=l72 lab=R1_1,R1_2,R1_3,R1N}
T {R1: 4 x 25 kOhm, 288 um2. Its low end is port
R1N, joined to VSS above, so a bench can read
R1's own current} 40 -150 0 0 0.2 0.2 {}

T {layout dummies} 0 160 0 0 0.3 0.3 {}
T {Edge dummies of the drawn core. Every terminal sits on one rail,
so they carry nothing and LVS drops them as shorted devices.} 0 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QD[5:0]
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 20 270 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l92 lab=VSS}
T {the 6 ring sites
that QL leaves} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=MP_DUMMY[1:0]
l=25u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 270 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 230 300 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 270 330 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 270 300 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MC_DUMMY[1:0]
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 520 300 0 1 {name=l100 lab=VDD}
T {ends of the source and
cascode strips (half units)} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 300 0 0 {name=MB_DUMMY[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 270 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 730 300 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 770 330 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 770 300 0 1 {name=l104 lab=VDD}
T {ends of the beta mirror} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=R_DUMMY[1:0]
w=2e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 270 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1000 330 0 1 {name=l106 lab=VSS}
T {ends of R1} 1040 300 0 0 0.2 0.2 {}
