v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first integrator} -400 -900 0 0 0.5 0.5 {}
T {Folded cascode with a weak-inversion PMOS pair, common-source second stage and Miller compensation.
VG is the inverting input. Cint1 from V1 to VG, R2 from VG to VSS.} -400 -840 0 0 0.25 0.25 {}

C {iopin.sym} -400 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=PG}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=PC}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=NB}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=VG}
C {opin.sym} -300 -460 0 0 {name=p7 lab=V1}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=RST}

T {tail} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MT1
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MT2
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 180 -600 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
T {two PG units, no cascode:
VDS 0.35 V at slow, -40 C} 40 -560 0 0 0.2 0.2 {}

T {input pair} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MI1
l=4u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 -370 0 1 {name=l10 lab=FOLD_A}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MI2
l=4u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 220 -370 0 1 {name=l14 lab=FOLD_B}
C {lab_pin.sym} 180 -400 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=TAIL}
T {40u/4u, weak inversion, gm/ID 21. Wells on the
tail drop the body effect and give the tail its
headroom with VG at 0.74 V. 160 um2 holds the
pair's share of the offset near 0.5 mV} 40 -360 0 0 0.2 0.2 {}

T {fold} 400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP1
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 -570 0 1 {name=l18 lab=TOP_A}
C {lab_pin.sym} 380 -600 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 420 -600 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MQ1
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l21 lab=TOP_A}
C {lab_pin.sym} 420 -370 0 1 {name=l22 lab=MIRROR}
C {lab_pin.sym} 380 -400 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 420 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MP2
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=l26 lab=TOP_B}
C {lab_pin.sym} 580 -600 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 620 -600 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MQ2
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l29 lab=TOP_B}
C {lab_pin.sym} 620 -370 0 1 {name=l30 lab=STAGE1}
C {lab_pin.sym} 580 -400 0 0 {name=l31 lab=PC}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=VDD}
T {core unit pairs, one IPTAT each} 440 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MC1
l=4u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l33 lab=MIRROR}
C {lab_pin.sym} 420 -170 0 1 {name=l34 lab=FOLD_A}
C {lab_pin.sym} 380 -200 0 0 {name=l35 lab=CASCODE}
C {lab_pin.sym} 420 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MC2
l=4u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=STAGE1}
C {lab_pin.sym} 620 -170 0 1 {name=l38 lab=FOLD_B}
C {lab_pin.sym} 580 -200 0 0 {name=l39 lab=CASCODE}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=VSS}
T {16u/4u cascodes at one IPTAT, weak inversion} 440 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1
l=14u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l41 lab=FOLD_A}
C {lab_pin.sym} 420 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=MIRROR}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2
l=14u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l45 lab=FOLD_B}
C {lab_pin.sym} 620 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l47 lab=MIRROR}
C {lab_pin.sym} 620 0 0 1 {name=l48 lab=VSS}
T {20u/14u at two IPTAT, gm/ID 16 (slow) to 8 (fast):
MIRROR sits high enough to leave the cascodes
100 mV at fast, and 280 um2 at that gm/ID keeps
the sinks' share of the offset below 0.6 mV} 440 60 0 0 0.2 0.2 {}

T {cascode bias} 800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MP3
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -630 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l50 lab=TOP_BIAS}
C {lab_pin.sym} 780 -600 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 820 -600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MQ3
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l53 lab=TOP_BIAS}
C {lab_pin.sym} 820 -370 0 1 {name=l54 lab=CASCODE}
C {lab_pin.sym} 780 -400 0 0 {name=l55 lab=PC}
C {lab_pin.sym} 820 -400 0 1 {name=l56 lab=VDD}
T {one IPTAT into MCB and RB} 840 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MCB
l=4u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l57 lab=CASCODE}
C {lab_pin.sym} 820 -170 0 1 {name=l58 lab=BIAS_MID}
C {lab_pin.sym} 780 -200 0 0 {name=l59 lab=CASCODE}
C {lab_pin.sym} 820 -200 0 1 {name=l60 lab=VSS}
T {replica of MC1 and MC2 at their current:
FOLD_A and FOLD_B sit at BIAS_MID} 840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RB[19:0]
w=2e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l99 lab=BIAS_MID,BIAS_[1:19]}
C {lab_pin.sym} 800 30 0 0 {name=l100 lab=BIAS_[1:19],VSS}
T {20 R1 segments, 5 R1, carrying IPTAT: BIAS_MID
is 5 dVBE, 0.20 V at -40 C to 0.35 V at 125 C.
The sinks sit in weak to moderate inversion, where
VDSsat grows with kT/q, so a PTAT bias tracks them;
a strong-inversion diode does not} 840 40 0 0 0.2 0.2 {}

T {second stage} 1000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MP4
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -630 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 -570 0 1 {name=l62 lab=TOP_LOAD1}
C {lab_pin.sym} 980 -600 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1020 -600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MQ4
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=l65 lab=TOP_LOAD1}
C {lab_pin.sym} 1020 -370 0 1 {name=l66 lab=V1}
C {lab_pin.sym} 980 -400 0 0 {name=l67 lab=PC}
C {lab_pin.sym} 1020 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MP5
l=25u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 -570 0 1 {name=l70 lab=TOP_LOAD2}
C {lab_pin.sym} 1180 -600 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 1220 -600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MQ5
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l73 lab=TOP_LOAD2}
C {lab_pin.sym} 1220 -370 0 1 {name=l74 lab=V1}
C {lab_pin.sym} 1180 -400 0 0 {name=l75 lab=PC}
C {lab_pin.sym} 1220 -400 0 1 {name=l76 lab=VDD}
T {two units of load: sources ICTAT
up to 0.85 IPTAT while BS is low} 1040 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS
l=5u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l77 lab=V1}
C {lab_pin.sym} 1020 30 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l79 lab=STAGE1}
C {lab_pin.sym} 1020 0 0 1 {name=l80 lab=VSS}
T {7u/5u at about two IPTAT, near the sinks' current
density, so STAGE1 rests near MIRROR and MC2 keeps
the headroom of MC1. gm 10 uS (typical) sets the
output pole} 1040 60 0 0 0.2 0.2 {}

T {compensation} 1400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1400 -600 0 0 {name=RZ[6:0]
w=2e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -630 0 0 {name=l81 lab=STAGE1,ZERO_[1:6]}
C {lab_pin.sym} 1400 -570 0 0 {name=l82 lab=ZERO_[1:6],ZERO}
T {7 units, 180 kOhm, above 1/gm of MS: zero in the LHP} 1440 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=CC
model=cap_cmim
w=30.4e-6
l=30.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -430 0 0 {name=l83 lab=ZERO}
C {lab_pin.sym} 1400 -370 0 0 {name=l84 lab=V1}
T {1.4 pF: unity gain at 0.75 to 1.5 MHz} 1440 -400 0 0 0.2 0.2 {}

T {integrator} 1700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=CI
model=cap_cmim
w=81.6e-6
l=81.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -630 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 1700 -570 0 0 {name=l86 lab=V1}
T {Cint1 10 pF, top plate on VG:
a DAC step is 0.16 V at typical} 1740 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -400 0 0 {name=R2[99:0]
w=2e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -430 0 0 {name=l87 lab=VG,R2_[1:99]}
C {lab_pin.sym} 1700 -370 0 0 {name=l88 lab=R2_[1:99],VSS}
T {R2: 100 of the R1 segment, 25 R1} 1740 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -200 0 0 {name=MR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -230 0 1 {name=l89 lab=V1}
C {lab_pin.sym} 1720 -170 0 1 {name=l90 lab=VG}
C {lab_pin.sym} 1680 -200 0 0 {name=l91 lab=RST}
C {lab_pin.sym} 1720 -200 0 1 {name=l92 lab=VSS}
T {reset switch, 1 um long to keep
its leakage into VG small at 125 C} 1740 -140 0 0 0.2 0.2 {}

T {wire loads} 2100 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=CW1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 2100 -630 0 0 {name=l93 lab=V1}
C {lab_pin.sym} 2100 -570 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -600 0 0 {name=CW2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 2300 -630 0 0 {name=l95 lab=VG}
C {lab_pin.sym} 2300 -570 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -600 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2500 -630 0 0 {name=l97 lab=NB}
C {lab_pin.sym} 2500 -570 0 0 {name=l98 lab=VSS}
T {V1 to int2, VG to the DAC and R2,
NB from the core} 2140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2100 -330 0 0 {name=l101 lab=TAIL}
C {lab_pin.sym} 2100 -270 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -300 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2300 -330 0 0 {name=l103 lab=FOLD_A}
C {lab_pin.sym} 2300 -270 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -300 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2500 -330 0 0 {name=l105 lab=FOLD_B}
C {lab_pin.sym} 2500 -270 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2700 -330 0 0 {name=l107 lab=MIRROR}
C {lab_pin.sym} 2700 -270 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=CW8
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2100 -130 0 0 {name=l109 lab=STAGE1}
C {lab_pin.sym} 2100 -70 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -100 0 0 {name=CW9
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2300 -130 0 0 {name=l111 lab=CASCODE}
C {lab_pin.sym} 2300 -70 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -100 0 0 {name=CW10
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2500 -130 0 0 {name=l113 lab=BIAS_MID}
C {lab_pin.sym} 2500 -70 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -100 0 0 {name=CW11
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2700 -130 0 0 {name=l115 lab=ZERO}
C {lab_pin.sym} 2700 -70 0 0 {name=l116 lab=VSS}
T {inner nodes} 2140 -380 0 0 0.2 0.2 {}
