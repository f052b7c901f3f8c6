v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC} -400 -1000 0 0 0.5 0.5 {}
T {IADC is never switched off. BS = 1 steers it into VG, BS = 0 into the dumper, a diode-connected
unit NPN that holds DUMP near VBE, so the IADC node moves little and the cascode stays saturated.} -400 -960 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -760 2 0 {name=pVSS lab=VSS}
C {iopin.sym} -400 -720 2 0 {name=pIADC lab=IADC}
C {ipin.sym} -400 -680 0 0 {name=pBS lab=BS}
C {iopin.sym} -400 -640 2 0 {name=pVG lab=VG}
T {complement and steering switches} -40 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MP_INV
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -650 0 0 {name=l1 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 -680 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -620 2 0 {name=l3 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 20 -650 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {small inverter: it only drives
MP_TO_VG} 110 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -650 0 0 {name=MN_INV
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -650 0 0 {name=l5 sig_type=std_logic lab=BS}
C {lab_pin.sym} 470 -680 2 0 {name=l6 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 470 -620 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -650 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {1/0.5} 560 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -650 0 0 {name=MP_TO_VG
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -650 0 0 {name=l9 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 920 -680 2 0 {name=l10 sig_type=std_logic lab=IADC}
C {lab_pin.sym} 920 -620 2 0 {name=l11 sig_type=std_logic lab=VG}
C {lab_pin.sym} 920 -650 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {2/0.5: the IADC node sits about
0.3 V above VG} 1010 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -650 0 0 {name=MP_TO_DUMP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1330 -650 0 0 {name=l13 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1370 -680 2 0 {name=l14 sig_type=std_logic lab=IADC}
C {lab_pin.sym} 1370 -620 2 0 {name=l15 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1370 -650 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {2/0.5, matches MP_TO_VG} 1460 -670 0 0 0.15 0.15 {}
T {dumper} 1760 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1800 -650 0 0 {name=Q_DUMP
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1820 -680 2 0 {name=l17 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 -650 0 0 {name=l18 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1820 -620 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -650 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {one unit, VCE = VBE} 1840 -600 0 0 0.15 0.15 {}
T {trickle} -40 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 0 0 {name=MN_TRICKLE
l=8u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -350 0 0 {name=l21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 -380 2 0 {name=l22 sig_type=std_logic lab=TRICKLE}
C {lab_pin.sym} 20 -320 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -350 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.3/8 at VGS = VBE: near threshold
at every corner, 5 nA to 70 nA} 110 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -350 0 0 {name=MP_TRICKLE_REF
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 430 -350 0 0 {name=l25 sig_type=std_logic lab=TRICKLE}
C {lab_pin.sym} 470 -380 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -320 2 0 {name=l27 sig_type=std_logic lab=TRICKLE}
C {lab_pin.sym} 470 -350 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {0.5/4 mirror diode} 560 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -350 0 0 {name=MP_TRICKLE
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -350 0 0 {name=l29 sig_type=std_logic lab=TRICKLE}
C {lab_pin.sym} 920 -380 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -320 2 0 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 920 -350 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.5/4: keeps the idle dumper
away from zero current} 1010 -370 0 0 0.15 0.15 {}
T {wire loads} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 -50 0 0 {name=CW_VG
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 0 -80 2 0 {name=l33 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 -20 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 -50 0 0 {name=CW_BS
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 160 -80 2 0 {name=l35 sig_type=std_logic lab=BS}
C {lab_pin.sym} 160 -20 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 -50 0 0 {name=CW_IADC
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 320 -80 2 0 {name=l37 sig_type=std_logic lab=IADC}
C {lab_pin.sym} 320 -20 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 -50 0 0 {name=CW_BS_N
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 480 -80 2 0 {name=l39 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 480 -20 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 -50 0 0 {name=CW_DUMP
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 640 -80 2 0 {name=l41 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 640 -20 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -50 0 0 {name=CW_TRICKLE
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 800 -80 2 0 {name=l43 sig_type=std_logic lab=TRICKLE}
C {lab_pin.sym} 800 -20 2 0 {name=l44 sig_type=std_logic lab=VSS}
