v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -900 0 0 {name=pCLKL lab=CLKL}
C {ipin.sym} -400 -860 0 0 {name=pRSTL lab=RSTL}
C {ipin.sym} -400 -820 0 0 {name=pBS lab=BS}
C {iopin.sym} -400 -780 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -740 2 0 {name=pVDDD lab=VDDD}
C {iopin.sym} -400 -700 2 0 {name=pVSS lab=VSS}
C {opin.sym} -300 -900 0 0 {name=pCLK lab=CLK}
C {opin.sym} -300 -860 0 0 {name=pRST lab=RST}
C {opin.sym} -300 -820 0 0 {name=pBSL lab=BSL}
T {CLK up to VDD} -40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -800 0 0 {name=l1 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 20 -830 2 0 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -770 2 0 {name=l3 sig_type=std_logic lab=CLKL_N}
C {lab_pin.sym} 20 -800 2 0 {name=l4 sig_type=std_logic lab=VDDD}
T {0.6/0.45 VDDD inverter} 110 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -800 0 0 {name=l5 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 420 -830 2 0 {name=l6 sig_type=std_logic lab=CLKL_N}
C {lab_pin.sym} 420 -770 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.3/0.45} 510 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -800 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -800 0 0 {name=l9 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 820 -830 2 0 {name=l10 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 820 -770 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {1/0.45 pull-down, beats
the 0.3/1 load at 1.08 V} 910 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -800 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -800 0 0 {name=l13 sig_type=std_logic lab=CLKL_N}
C {lab_pin.sym} 1220 -830 2 0 {name=l14 sig_type=std_logic lab=CLK_UP}
C {lab_pin.sym} 1220 -770 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -800 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {1/0.45} 1310 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -620 0 0 {name=l17 sig_type=std_logic lab=CLK_UP}
C {lab_pin.sym} 20 -650 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -590 2 0 {name=l19 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 20 -620 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {0.3/1 cross-coupled load: a longer gate
couples the other side's fall into this
node while neither side drives it} 110 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -620 0 0 {name=M6
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -620 0 0 {name=l21 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 420 -650 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -590 2 0 {name=l23 sig_type=std_logic lab=CLK_UP}
C {lab_pin.sym} 420 -620 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {0.3/1} 510 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -620 0 0 {name=M7
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -620 0 0 {name=l25 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 820 -650 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -590 2 0 {name=l27 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -620 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {1.2/0.45 CLK driver} 910 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -620 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -620 0 0 {name=l29 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 1220 -650 2 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -590 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -620 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.6/0.45} 1310 -640 0 0 0.15 0.15 {}
T {RST up to VDD} -40 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l33 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 20 -430 2 0 {name=l34 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -370 2 0 {name=l35 sig_type=std_logic lab=RSTL_N}
C {lab_pin.sym} 20 -400 2 0 {name=l36 sig_type=std_logic lab=VDDD}
T {0.6/0.45 VDDD inverter} 110 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -400 0 0 {name=l37 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 420 -430 2 0 {name=l38 sig_type=std_logic lab=RSTL_N}
C {lab_pin.sym} 420 -370 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -400 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.3/0.45} 510 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=M11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -400 0 0 {name=l41 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 820 -430 2 0 {name=l42 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 820 -370 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {1/0.45 pull-down, beats
the 0.3/1 load at 1.08 V} 910 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -400 0 0 {name=l45 sig_type=std_logic lab=RSTL_N}
C {lab_pin.sym} 1220 -430 2 0 {name=l46 sig_type=std_logic lab=RST_UP}
C {lab_pin.sym} 1220 -370 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {1/0.45} 1310 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M13
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -220 0 0 {name=l49 sig_type=std_logic lab=RST_UP}
C {lab_pin.sym} 20 -250 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -190 2 0 {name=l51 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 20 -220 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {0.3/1 cross-coupled load: a longer gate
couples the other side's fall into this
node while neither side drives it} 110 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -220 0 0 {name=M14
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -220 0 0 {name=l53 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 420 -250 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -190 2 0 {name=l55 sig_type=std_logic lab=RST_UP}
C {lab_pin.sym} 420 -220 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {0.3/1} 510 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -220 0 0 {name=M15
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -220 0 0 {name=l57 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 820 -250 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -190 2 0 {name=l59 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 -220 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {1.2/0.45 RST driver} 910 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -220 0 0 {name=M16
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -220 0 0 {name=l61 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 1220 -250 2 0 {name=l62 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 -190 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -220 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.6/0.45} 1310 -240 0 0 0.15 0.15 {}
T {BS down to VDDD} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M17
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l65 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 -30 2 0 {name=l66 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 30 2 0 {name=l67 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 20 0 2 0 {name=l68 sig_type=std_logic lab=VDDD}
T {0.6/0.45, hv gate takes
the VDD swing} 110 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M18
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l69 sig_type=std_logic lab=BS}
C {lab_pin.sym} 420 -30 2 0 {name=l70 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 420 30 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.3/0.45} 510 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M19
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l73 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 820 -30 2 0 {name=l74 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 30 2 0 {name=l75 sig_type=std_logic lab=BSL}
C {lab_pin.sym} 820 0 2 0 {name=l76 sig_type=std_logic lab=VDDD}
T {0.6/0.45 BSL driver} 910 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M20
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l77 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 1220 -30 2 0 {name=l78 sig_type=std_logic lab=BSL}
C {lab_pin.sym} 1220 30 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {0.3/0.45} 1310 -20 0 0 0.15 0.15 {}
T {estimated wire loads} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 0 270 2 0 {name=l81 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 330 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 300 0 0 {name=C2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 140 270 2 0 {name=l83 sig_type=std_logic lab=RST}
C {lab_pin.sym} 140 330 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 300 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 280 270 2 0 {name=l85 sig_type=std_logic lab=BSL}
C {lab_pin.sym} 280 330 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 300 0 0 {name=CW1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l87 sig_type=std_logic lab=CLKL_N}
C {lab_pin.sym} 420 330 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=CW2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 560 270 2 0 {name=l89 sig_type=std_logic lab=CLK_UP}
C {lab_pin.sym} 560 330 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CW3
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 700 270 2 0 {name=l91 sig_type=std_logic lab=CLK_UP_N}
C {lab_pin.sym} 700 330 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 300 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 270 2 0 {name=l93 sig_type=std_logic lab=RSTL_N}
C {lab_pin.sym} 840 330 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 300 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 980 270 2 0 {name=l95 sig_type=std_logic lab=RST_UP}
C {lab_pin.sym} 980 330 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 300 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1120 270 2 0 {name=l97 sig_type=std_logic lab=RST_UP_N}
C {lab_pin.sym} 1120 330 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 300 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1260 270 2 0 {name=l99 sig_type=std_logic lab=BS_N}
C {lab_pin.sym} 1260 330 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {outputs to clockgen, the integrators and the decimator; inner nodes 3 fF} 0 360 0 0 0.15 0.15 {}
