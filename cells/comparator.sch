v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The buffers keep the StrongARM outputs equally loaded whatever the flip-flop holds.
OUT_B_N is valid from the decision until STROBE falls, and RETIME rises inside that
window, so the flip-flop samples it with no latch in between.} 760 -1040 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -860 2 0 {name=pVSS lab=VSS}
C {ipin.sym} -400 -820 0 0 {name=pV2 lab=V2}
C {ipin.sym} -400 -780 0 0 {name=pVR lab=VR}
C {ipin.sym} -400 -740 0 0 {name=pSTROBE lab=STROBE}
C {ipin.sym} -400 -700 0 0 {name=pRETIME lab=RETIME}
C {opin.sym} -300 -900 0 0 {name=pBS lab=BS}
T {StrongARM latch} -40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -800 0 0 {name=l1 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 -830 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -770 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -800 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {1/0.45 tail, on while STROBE is high} 110 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -800 0 0 {name=l5 sig_type=std_logic lab=V2}
C {lab_pin.sym} 420 -830 2 0 {name=l6 sig_type=std_logic lab=DRAIN_A}
C {lab_pin.sym} 420 -770 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {4/1 input pair, offset
sigma about 5 mV with M4-M7} 510 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -800 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -800 0 0 {name=l9 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 -830 2 0 {name=l10 sig_type=std_logic lab=DRAIN_B}
C {lab_pin.sym} 820 -770 2 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {4/1, matches M2} 910 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -800 0 0 {name=M4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -800 0 0 {name=l13 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1220 -830 2 0 {name=l14 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 1220 -770 2 0 {name=l15 sig_type=std_logic lab=DRAIN_A}
C {lab_pin.sym} 1220 -800 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {1/0.5 latch NMOS} 1310 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -800 0 0 {name=M5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -800 0 0 {name=l17 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 1620 -830 2 0 {name=l18 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1620 -770 2 0 {name=l19 sig_type=std_logic lab=DRAIN_B}
C {lab_pin.sym} 1620 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {1/0.5, matches M4} 1710 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=M6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -620 0 0 {name=l21 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 20 -650 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -590 2 0 {name=l23 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 20 -620 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {1/0.5 latch PMOS} 110 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -620 0 0 {name=M7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -620 0 0 {name=l25 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 420 -650 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -590 2 0 {name=l27 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 420 -620 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {1/0.5, matches M6} 510 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -620 0 0 {name=M8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -620 0 0 {name=l29 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 820 -650 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -590 2 0 {name=l31 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 820 -620 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.3/0.45 reset, OUT_A} 910 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -620 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -620 0 0 {name=l33 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1220 -650 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -590 2 0 {name=l35 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1220 -620 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.3/0.45 reset, OUT_B} 1310 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -620 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -620 0 0 {name=l37 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1620 -650 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -590 2 0 {name=l39 sig_type=std_logic lab=DRAIN_A}
C {lab_pin.sym} 1620 -620 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {0.3/0.45 reset, DRAIN_A} 1710 -640 0 0 0.15 0.15 {}
T {output buffers and retime clock} -40 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -340 0 0 {name=l41 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 -370 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -310 2 0 {name=l43 sig_type=std_logic lab=DRAIN_B}
C {lab_pin.sym} 20 -340 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {0.3/0.45 reset, DRAIN_B} 110 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -340 0 0 {name=M12
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -340 0 0 {name=l45 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 420 -370 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -310 2 0 {name=l47 sig_type=std_logic lab=OUT_A_N}
C {lab_pin.sym} 420 -340 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {0.3/0.45 buffer, OUT_A} 510 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -340 0 0 {name=M13
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -340 0 0 {name=l49 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 820 -370 2 0 {name=l50 sig_type=std_logic lab=OUT_A_N}
C {lab_pin.sym} 820 -310 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -340 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {0.3/0.45} 910 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -340 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -340 0 0 {name=l53 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1220 -370 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -310 2 0 {name=l55 sig_type=std_logic lab=OUT_B_N}
C {lab_pin.sym} 1220 -340 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {0.3/0.45 buffer, OUT_B} 1310 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -340 0 0 {name=M15
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -340 0 0 {name=l57 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1620 -370 2 0 {name=l58 sig_type=std_logic lab=OUT_B_N}
C {lab_pin.sym} 1620 -310 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -340 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {0.3/0.45} 1710 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M16
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l61 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 20 -190 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -130 2 0 {name=l63 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 20 -160 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {0.3/0.45 clock inverter} 110 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M17
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -160 0 0 {name=l65 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 420 -190 2 0 {name=l66 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 420 -130 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -160 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {0.3/0.45} 510 -180 0 0 0.15 0.15 {}
T {flip-flop on the rising edge of RETIME} -40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M18
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 120 0 0 {name=l69 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 20 90 2 0 {name=l70 sig_type=std_logic lab=OUT_B_N}
C {lab_pin.sym} 20 150 2 0 {name=l71 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 20 120 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.3/0.45 master gate,
open while RETIME is low} 110 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=M19
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 120 0 0 {name=l73 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 420 90 2 0 {name=l74 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 420 150 2 0 {name=l75 sig_type=std_logic lab=OUT_B_N}
C {lab_pin.sym} 420 120 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {0.3/0.45} 510 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=M20
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 120 0 0 {name=l77 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 820 90 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 150 2 0 {name=l79 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 820 120 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {0.3/0.45 master inverter} 910 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=M21
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 120 0 0 {name=l81 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 1220 90 2 0 {name=l82 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 1220 150 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {0.3/0.45} 1310 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=M22
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 120 0 0 {name=l85 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 1620 90 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 150 2 0 {name=l87 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 1620 120 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {0.3/3 keeper, weaker than
the gate, so no clocked stack} 1710 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 120 0 0 {name=M23
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 120 0 0 {name=l89 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 2020 90 2 0 {name=l90 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 2020 150 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {0.3/3} 2110 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M24
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l93 sig_type=std_logic lab=RETIME}
C {lab_pin.sym} 20 270 2 0 {name=l94 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 20 330 2 0 {name=l95 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 20 300 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {0.3/0.45 slave gate,
open while RETIME is high} 110 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M25
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l97 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 420 270 2 0 {name=l98 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 420 330 2 0 {name=l99 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 420 300 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {0.3/0.45} 510 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M26
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l101 sig_type=std_logic lab=BS}
C {lab_pin.sym} 820 270 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 330 2 0 {name=l103 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 820 300 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {0.3/3 keeper from BS} 910 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M27
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l105 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1220 270 2 0 {name=l106 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 1220 330 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.3/3} 1310 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M28
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 300 0 0 {name=l109 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 1620 270 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 330 2 0 {name=l111 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1620 300 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {1.2/0.45 BS driver,
DAC switches and level shifter} 1710 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M29
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 300 0 0 {name=l113 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 2020 270 2 0 {name=l114 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2020 330 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {0.6/0.45} 2110 280 0 0 0.15 0.15 {}
T {estimated wire loads} -40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 0 550 2 0 {name=l117 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 610 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 580 0 0 {name=C2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 140 550 2 0 {name=l119 sig_type=std_logic lab=BS}
C {lab_pin.sym} 140 610 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 580 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 280 550 2 0 {name=l121 sig_type=std_logic lab=DRAIN_A}
C {lab_pin.sym} 280 610 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 580 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 550 2 0 {name=l123 sig_type=std_logic lab=DRAIN_B}
C {lab_pin.sym} 420 610 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 580 0 0 {name=CW3
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 560 550 2 0 {name=l125 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 560 610 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 580 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 700 550 2 0 {name=l127 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 700 610 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 580 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 550 2 0 {name=l129 sig_type=std_logic lab=OUT_A_N}
C {lab_pin.sym} 840 610 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 580 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 980 550 2 0 {name=l131 sig_type=std_logic lab=OUT_B_N}
C {lab_pin.sym} 980 610 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 580 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1120 550 2 0 {name=l133 sig_type=std_logic lab=RETIME_N}
C {lab_pin.sym} 1120 610 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 580 0 0 {name=CW8
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 550 2 0 {name=l135 sig_type=std_logic lab=MASTER}
C {lab_pin.sym} 1260 610 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 580 0 0 {name=CW9
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1400 550 2 0 {name=l137 sig_type=std_logic lab=MASTER_N}
C {lab_pin.sym} 1400 610 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 580 0 0 {name=CW10
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1540 550 2 0 {name=l139 sig_type=std_logic lab=SLAVE}
C {lab_pin.sym} 1540 610 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {BS to the DAC and the level shifter; inner nodes 2 fF to 5 fF} 0 640 0 0 0.15 0.15 {}
