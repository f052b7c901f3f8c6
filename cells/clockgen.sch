v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RST is not used here: the phases keep running through reset.} -440 -1000 0 0 0.2 0.2 {}
T {Every gate is static CMOS with no floating node: a stack's inner node follows
the output until the stack's second device opens, so it never sits above VDD.
RETIME follows four current-starved stages: every node between STROBE and RETIME
slews at a bounded rate, so no gate waits on a slow ramp and no edge comes unannounced.} 760 -1100 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -860 2 0 {name=pVSS lab=VSS}
C {ipin.sym} -400 -820 0 0 {name=pCLK lab=CLK}
C {ipin.sym} -400 -780 0 0 {name=pRST lab=RST}
C {opin.sym} -300 -900 0 0 {name=pPH1 lab=PH1}
C {opin.sym} -300 -860 0 0 {name=pPH2 lab=PH2}
C {opin.sym} -300 -820 0 0 {name=pSTROBE lab=STROBE}
C {opin.sym} -300 -780 0 0 {name=pRETIME lab=RETIME}
T {clock inverter and non-overlap} -40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -800 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -830 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -770 2 0 {name=l3 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 20 -800 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.6/0.45} 110 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -800 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -830 2 0 {name=l6 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 420 -770 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.3/0.45} 510 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 0 {name=M3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -800 0 0 {name=l9 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 820 -830 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -770 2 0 {name=l11 sig_type=std_logic lab=PH1_STACK}
C {lab_pin.sym} 820 -800 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {0.6/0.45 NOR, short so little
channel charge reaches PH1_STACK;
opens before M4 in every cycle} 910 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=M4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -800 0 0 {name=l13 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1220 -830 2 0 {name=l14 sig_type=std_logic lab=PH1_STACK}
C {lab_pin.sym} 1220 -770 2 0 {name=l15 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 1220 -800 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {0.6/0.45} 1310 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -800 0 0 {name=M5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -800 0 0 {name=l17 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1620 -830 2 0 {name=l18 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 1620 -770 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.3/0.45} 1710 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -800 0 0 {name=M6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -800 0 0 {name=l21 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2020 -830 2 0 {name=l22 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 2020 -770 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -800 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.3/0.45} 2110 -820 0 0 0.15 0.15 {}
T {} -40 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -600 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -630 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 2 0 {name=l27 sig_type=std_logic lab=PH2_STACK}
C {lab_pin.sym} 20 -600 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {0.6/0.45, opens before M8} 110 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -600 0 0 {name=l29 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 420 -630 2 0 {name=l30 sig_type=std_logic lab=PH2_STACK}
C {lab_pin.sym} 420 -570 2 0 {name=l31 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 420 -600 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.6/0.45} 510 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -600 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -630 2 0 {name=l34 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 820 -570 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.3/0.45} 910 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -600 0 0 {name=l37 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1220 -630 2 0 {name=l38 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 1220 -570 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -600 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.3/0.45} 1310 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=M11
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -600 0 0 {name=l41 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 1620 -630 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -570 2 0 {name=l43 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 1620 -600 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {0.3/1, with M13 to M20 sets the
gap of 3 ns; longer gates feed
their input edge through to PH1_RAW_N} 1710 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -600 0 0 {name=M12
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -600 0 0 {name=l45 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 2020 -630 2 0 {name=l46 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 2020 -570 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {0.3/1} 2110 -620 0 0 0.15 0.15 {}
T {phase drivers and strobe} -40 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M15
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l49 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 20 -330 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 2 0 {name=l51 sig_type=std_logic lab=PH2_RAW_N}
C {lab_pin.sym} 20 -300 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {0.3/1, as M11} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=M16
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 0 {name=l53 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 420 -330 2 0 {name=l54 sig_type=std_logic lab=PH2_RAW_N}
C {lab_pin.sym} 420 -270 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {0.3/1} 510 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M13
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l57 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 820 -330 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 2 0 {name=l59 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 820 -300 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {1.2/0.45 PH1 driver,
switches of int2 and wire} 910 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=M14
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -300 0 0 {name=l61 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 1220 -330 2 0 {name=l62 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1220 -270 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.6/0.45} 1310 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M17
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -300 0 0 {name=l65 sig_type=std_logic lab=PH2_RAW_N}
C {lab_pin.sym} 1620 -330 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -270 2 0 {name=l67 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1620 -300 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {1.2/0.45 PH2 driver} 1710 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=M18
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -300 0 0 {name=l69 sig_type=std_logic lab=PH2_RAW_N}
C {lab_pin.sym} 2020 -330 2 0 {name=l70 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2020 -270 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -300 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.6/0.45} 2110 -320 0 0 0.15 0.15 {}
T {} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M19
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l73 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 20 -130 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 2 0 {name=l75 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 -100 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {1.2/0.45 STROBE driver,
StrongARM clock and wire} 110 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M20
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=l77 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 420 -130 2 0 {name=l78 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 420 -70 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {0.6/0.45} 510 -120 0 0 0.15 0.15 {}
T {retime delay: four current-starved stages, slow toward RETIME and fast back} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MD1P
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l81 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 20 70 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 2 0 {name=l83 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 20 100 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {0.3/0.45 switch at the rail} 110 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MD1PL
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 70 2 0 {name=l86 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 420 130 2 0 {name=l87 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 420 100 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {0.3/6 limiter on the output side, always on:
the output rises at a bounded rate, and the
switch's edge does not reach it} 510 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MD1N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l89 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 820 70 2 0 {name=l90 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 820 130 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {0.3/0.45, falls at once} 910 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MC1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l93 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 1220 70 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 130 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {2/2 gate capacitor, about 20 fF:
15 ns to 20 ns a stage} 1310 80 0 0 0.15 0.15 {}
T {} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MD2P
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l97 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 20 270 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 2 0 {name=l99 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 20 300 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {0.3/0.45, rises at once} 110 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MD2NL
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 270 2 0 {name=l102 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 420 330 2 0 {name=l103 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 420 300 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {0.3/6 limiter, falls at a bounded rate} 510 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MD2N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l105 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 820 270 2 0 {name=l106 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 820 330 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.3/0.45 switch at the rail} 910 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MC2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l109 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 1220 270 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 330 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {} -40 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MD3P
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 500 0 0 {name=l113 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 20 470 2 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 2 0 {name=l115 sig_type=std_logic lab=TOP3}
C {lab_pin.sym} 20 500 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MD3PL
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 500 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 470 2 0 {name=l118 sig_type=std_logic lab=TOP3}
C {lab_pin.sym} 420 530 2 0 {name=l119 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 420 500 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MD3N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 500 0 0 {name=l121 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 820 470 2 0 {name=l122 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 820 530 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MC3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 500 0 0 {name=l125 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 1220 470 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 530 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {} -40 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MD4P
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 700 0 0 {name=l129 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 20 670 2 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 730 2 0 {name=l131 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 20 700 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MD4NL
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 700 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 670 2 0 {name=l134 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 420 730 2 0 {name=l135 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 420 700 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MD4N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 700 0 0 {name=l137 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 820 670 2 0 {name=l138 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 820 730 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 700 2 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MC4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 700 0 0 {name=l141 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 1220 670 2 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 730 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {retime driver} -40 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=M29
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 950 0 0 {name=l145 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 20 920 2 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 980 2 0 {name=l147 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 20 950 2 0 {name=l148 sig_type=std_logic lab=VDD}
T {1.2/0.45 RETIME driver,
flip-flop clock and wire} 110 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 950 0 0 {name=M30
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 950 0 0 {name=l149 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 420 920 2 0 {name=l150 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 420 980 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 950 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {0.6/0.45} 510 930 0 0 0.15 0.15 {}
T {estimated wire loads} -40 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=C2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 0 1220 2 0 {name=l153 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 0 1280 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 1250 0 0 {name=C3
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 140 1220 2 0 {name=l155 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 140 1280 2 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 1250 0 0 {name=C4
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 280 1220 2 0 {name=l157 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 280 1280 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 1250 0 0 {name=C5
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 420 1220 2 0 {name=l159 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 420 1280 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1250 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 560 1220 2 0 {name=l161 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 560 1280 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1250 0 0 {name=CW2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 700 1220 2 0 {name=l163 sig_type=std_logic lab=PH1_STACK}
C {lab_pin.sym} 700 1280 2 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1250 0 0 {name=CW3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 840 1220 2 0 {name=l165 sig_type=std_logic lab=PH2_STACK}
C {lab_pin.sym} 840 1280 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1250 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 980 1220 2 0 {name=l167 sig_type=std_logic lab=PH1_RAW}
C {lab_pin.sym} 980 1280 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1250 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1120 1220 2 0 {name=l169 sig_type=std_logic lab=PH2_RAW}
C {lab_pin.sym} 1120 1280 2 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 1250 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1260 1220 2 0 {name=l171 sig_type=std_logic lab=PH1_RAW_N}
C {lab_pin.sym} 1260 1280 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1250 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1400 1220 2 0 {name=l173 sig_type=std_logic lab=PH2_RAW_N}
C {lab_pin.sym} 1400 1280 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 1250 0 0 {name=CWD1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1540 1220 2 0 {name=l175 sig_type=std_logic lab=DEL1}
C {lab_pin.sym} 1540 1280 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1250 0 0 {name=CWD2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1680 1220 2 0 {name=l177 sig_type=std_logic lab=DEL2}
C {lab_pin.sym} 1680 1280 2 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 1250 0 0 {name=CWD3
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1820 1220 2 0 {name=l179 sig_type=std_logic lab=DEL3}
C {lab_pin.sym} 1820 1280 2 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1960 1250 0 0 {name=CWD4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1960 1220 2 0 {name=l181 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 1960 1280 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=CWT1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2100 1220 2 0 {name=l183 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 2100 1280 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 1250 0 0 {name=CWB2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2240 1220 2 0 {name=l185 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 2240 1280 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2380 1250 0 0 {name=CWT3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2380 1220 2 0 {name=l187 sig_type=std_logic lab=TOP3}
C {lab_pin.sym} 2380 1280 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 1250 0 0 {name=CWB4
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2520 1220 2 0 {name=l189 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 2520 1280 2 0 {name=l190 sig_type=std_logic lab=VSS}
T {outputs to int2 and the comparator; inner nodes 1 fF to 5 fF} 0 1310 0 0 0.15 0.15 {}
