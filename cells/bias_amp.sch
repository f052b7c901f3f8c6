v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias amplifier} -400 -900 0 0 0.5 0.5 {}
T {Five-transistor OTA comparing the collectors. C1 drives the mirror side, so PG rises with C1
and the loop through QA and R1 equalises the collector currents. Miller capacitor Cc and
nulling resistor Rz in series from PG to C1. OUT is the OTA output ahead of Cc, joined to PG
one level up, so a bench can open the loop there.} -400 -860 0 0 0.25 0.25 {}

C {iopin.sym} -400 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -620 0 1 {name=p3 lab=PG}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=C1}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=C2}
C {opin.sym} -300 -500 0 0 {name=p6 lab=OUT}

T {tail bias} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP_REF
l=25u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=REF}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {3u/25u copy of PG: 0.1 uA at typical,
0.05 uA at slow} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN_REF
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=REF}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
T {8u/4u diode} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -400 0 0 {name=MN_TAIL
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -430 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 230 -400 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 270 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 270 -400 0 1 {name=l12 lab=VSS}
T {8u/4u, weak inversion: VDSsat 0.15 V at fast,
where the tail sits at 0.29 V} 290 -360 0 0 0.2 0.2 {}

T {input pair and load} 500 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -550 0 0 {name=MN_IN1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -580 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} 480 -550 0 0 {name=l14 lab=C1}
C {lab_pin.sym} 520 -520 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -550 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -550 0 0 {name=MN_IN2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -580 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 730 -550 0 0 {name=l18 lab=C2}
C {lab_pin.sym} 770 -520 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 770 -550 0 1 {name=l20 lab=VSS}
T {10u/2u pair, weak inversion; 0.27 V of VDS
left on MN_IN2 at slow, where OUT is 0.87 V} 520 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -750 0 0 {name=MP_LOAD1
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -780 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -750 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 520 -720 0 1 {name=l23 lab=MIRROR}
C {lab_pin.sym} 520 -750 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -750 0 0 {name=MP_LOAD2
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -780 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 730 -750 0 0 {name=l26 lab=MIRROR}
C {lab_pin.sym} 770 -720 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 770 -750 0 1 {name=l28 lab=VDD}
T {4u/8u mirror} 790 -800 0 0 0.2 0.2 {}

T {compensation} 1000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1000 -600 0 0 {name=R_Z
w=0.5e-6
l=600e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -630 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 1000 -570 0 1 {name=l30 lab=ZERO}
T {Rz 1.9 MOhm (1.2 MOhm at fast), above 1/gm of the
PG-to-C1 path at every corner (0.5 MOhm at slow), so the
zero of Cc lies in the left half-plane} 1040 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -450 0 0 {name=C_C
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -480 0 1 {name=l31 lab=ZERO}
C {lab_pin.sym} 1000 -420 0 1 {name=l32 lab=C1}
T {Cc 5 pF, Miller from PG to C1: PG is the dominant
pole, 79 to 86 deg over the corners. C1 follows PG
through it whenever QA is off.} 1040 -470 0 0 0.2 0.2 {}

T {wire loads} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 -150 0 0 {name=CW_OUT
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 0 -180 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 0 -120 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 -150 0 0 {name=CW_C1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 150 -180 0 1 {name=l35 lab=C1}
C {lab_pin.sym} 150 -120 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -150 0 0 {name=CW_C2
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 300 -180 0 1 {name=l37 lab=C2}
C {lab_pin.sym} 300 -120 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 -150 0 0 {name=CW_REF
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 450 -180 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 450 -120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -150 0 0 {name=CW_TAIL
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 600 -180 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 600 -120 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 -150 0 0 {name=CW_MIRROR
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 750 -180 0 1 {name=l43 lab=MIRROR}
C {lab_pin.sym} 750 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=CW_ZERO
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 900 -180 0 1 {name=l45 lab=ZERO}
C {lab_pin.sym} 900 -120 0 1 {name=l46 lab=VSS}
