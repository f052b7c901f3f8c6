v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} -400 -1000 0 0 0.5 0.5 {}
T {MP_SENSE copies the core current from PG. While three times its copy is below the pull-up
current on KICK, MN_KICK pulls PG down through a limited sink. It lets go near 40 % of IPTAT
(110 nA at the slow corner) and pulls again whenever the copy falls back. The reference is a
PTAT current on an rhigh resistor, so the threshold follows IPTAT over corners and temperature.} -400 -960 0 0 0.25 0.25 {}
C {iopin.sym} -400 -700 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -660 2 0 {name=pVSS lab=VSS}
C {iopin.sym} -400 -620 2 0 {name=pPG lab=PG}

T {PTAT reference} -40 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP_REF1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -600 0 0 {name=l1 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 20 -630 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 2 0 {name=l3 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 20 -600 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {2/10 mirror diode} 110 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP_REF2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -600 0 0 {name=l5 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 420 -630 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -570 2 0 {name=l7 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 420 -600 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {2/10, 1:1} 510 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=MN_REF1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -600 0 0 {name=l9 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 820 -630 2 0 {name=l10 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 820 -570 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {4/2 diode, weak inversion:
27 nA (slow) to 135 nA (fast)} 910 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -420 0 0 {name=MN_REF2
l=2u
w=4u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -420 0 0 {name=l13 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 1220 -450 2 0 {name=l14 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 1220 -390 2 0 {name=l15 sig_type=std_logic lab=REF_S}
C {lab_pin.sym} 1220 -420 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {4/2 x 8: I = n kT/q ln 8 / R,
about IPTAT/10 at every corner} 1310 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 -420 0 0 {name=R_REF
w=0.5e-6
l=350e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -450 2 0 {name=l17 sig_type=std_logic lab=REF_S}
C {lab_pin.sym} 1600 -390 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {0.5/350 rhigh, about 0.95 MOhm} 1640 -440 0 0 0.15 0.15 {}
T {reference start} -40 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP_Z1
l=25u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l201 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 20 -280 2 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -220 2 0 {name=l203 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 20 -250 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -170 0 0 {name=MP_Z2
l=25u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -170 0 0 {name=l205 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 20 -200 2 0 {name=l206 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 20 -140 2 0 {name=l207 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 -170 2 0 {name=l208 sig_type=std_logic lab=VDD}
T {two 0.3/25 in series, gate on REF_N: pull Z up
fully while the reference is off, and weakly
(a third of full drive or less) once it runs} 110 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=MN_Z
l=2u
w=4u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -250 0 0 {name=l209 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 420 -280 2 0 {name=l210 sig_type=std_logic lab=Z}
C {lab_pin.sym} 420 -220 2 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -250 2 0 {name=l212 sig_type=std_logic lab=VSS}
T {4/2 x 8, mirrors 8 times the reference:
holds Z under 25 mV at every corner} 510 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=MN_ST
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -250 0 0 {name=l213 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -280 2 0 {name=l214 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 820 -220 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -250 2 0 {name=l216 sig_type=std_logic lab=VSS}
T {0.3/1: pulls REF_P down while Z is high,
which starts the reference} 910 -270 0 0 0.15 0.15 {}
T {threshold} -40 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 50 0 0 {name=MP_PULLUP
l=10u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 50 0 0 {name=l27 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 20 20 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 80 2 0 {name=l29 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 20 50 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {3/10: 1.5 times the reference} 110 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 50 0 0 {name=MP_SENSE
l=25u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 50 0 0 {name=l31 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 20 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 80 2 0 {name=l33 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 50 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {2/25: IPTAT/8, 63 nA at typical} 510 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=MN_SENSE
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 50 0 0 {name=l35 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 20 2 0 {name=l36 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 80 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 50 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {2/4 diode} 910 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=MN_MIRROR
l=4u
w=2u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 50 0 0 {name=l39 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1220 20 2 0 {name=l40 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1220 80 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 50 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {2/4 x 3: KICK falls once the core
carries 40 % of IPTAT} 1310 30 0 0 0.15 0.15 {}
T {limited pull-down} -40 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MN_KICK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 350 0 0 {name=l43 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 20 320 2 0 {name=l44 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 380 2 0 {name=l45 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 20 350 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {1/1 switch} 110 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=MN_LIMIT
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 350 0 0 {name=l47 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 420 320 2 0 {name=l48 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 420 380 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 350 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {4/2: the reference current, 27 nA (slow)
to 126 nA (fast); twice that lets a 300 kOhm
hold on PG leave 2 % of the core on at fast} 510 330 0 0 0.15 0.15 {}
T {estimated wire loads} -40 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=CW_PG
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 0 620 2 0 {name=l51 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 680 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 650 0 0 {name=CW_REF_P
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 160 620 2 0 {name=l53 sig_type=std_logic lab=REF_P}
C {lab_pin.sym} 160 680 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 650 0 0 {name=CW_REF_N
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 320 620 2 0 {name=l55 sig_type=std_logic lab=REF_N}
C {lab_pin.sym} 320 680 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 650 0 0 {name=CW_REF_S
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 480 620 2 0 {name=l57 sig_type=std_logic lab=REF_S}
C {lab_pin.sym} 480 680 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 650 0 0 {name=CW_Z
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 640 620 2 0 {name=l59 sig_type=std_logic lab=Z}
C {lab_pin.sym} 640 680 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 650 0 0 {name=CW_ZM
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1440 620 2 0 {name=l217 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 1440 680 2 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 650 0 0 {name=CW_KICK
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 800 620 2 0 {name=l61 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 800 680 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 650 0 0 {name=CW_SENSE
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 960 620 2 0 {name=l63 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 960 680 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 650 0 0 {name=CW_LIMIT
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1120 620 2 0 {name=l65 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 1120 680 2 0 {name=l66 sig_type=std_logic lab=VSS}
