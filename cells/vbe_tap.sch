v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBE TAP} -400 -1000 0 0 0.5 0.5 {}
T {Brings NB out to the test port TVBE while TEST is high, for the trim at 27 C. RI keeps
the probe off NB, whose only drive is the base follower.} -400 -960 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 2 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 -760 2 0 {name=pVSS lab=VSS}
C {iopin.sym} -400 -720 2 0 {name=pNB lab=NB}
C {ipin.sym} -400 -680 0 0 {name=pTEST lab=TEST}
C {iopin.sym} -400 -640 2 0 {name=pTVBE lab=TVBE}
T {control inverter} -40 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MP_INV
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -650 0 0 {name=lMP_INVg sig_type=std_logic lab=TEST}
C {lab_pin.sym} 20 -680 2 0 {name=lMP_INVd sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 20 -620 2 0 {name=lMP_INVs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -650 2 0 {name=lMP_INVb sig_type=std_logic lab=VDD}
T {1/0.5: drives one gate} 110 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -650 0 0 {name=MN_INV
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 -650 0 0 {name=lMN_INVg sig_type=std_logic lab=TEST}
C {lab_pin.sym} 470 -680 2 0 {name=lMN_INVd sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 470 -620 2 0 {name=lMN_INVs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -650 2 0 {name=lMN_INVb sig_type=std_logic lab=VSS}
T {1/0.5} 560 -670 0 0 0.15 0.15 {}
T {test switch} 860 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -650 0 0 {name=MN_SW
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -650 0 0 {name=lMN_SWg sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 -680 2 0 {name=lMN_SWd sig_type=std_logic lab=TAP}
C {lab_pin.sym} 920 -620 2 0 {name=lMN_SWs sig_type=std_logic lab=TVBE}
C {lab_pin.sym} 920 -650 2 0 {name=lMN_SWb sig_type=std_logic lab=VSS}
T {1/0.5: NB sits 0.5 V to 0.75 V,
so the NMOS carries the switch} 1010 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -650 0 0 {name=MP_SW
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1330 -650 0 0 {name=lMP_SWg sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 1370 -680 2 0 {name=lMP_SWd sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1370 -620 2 0 {name=lMP_SWs sig_type=std_logic lab=TVBE}
C {lab_pin.sym} 1370 -650 2 0 {name=lMP_SWb sig_type=std_logic lab=VDD}
T {1/0.5: passes what the NMOS
loses near its threshold at ss, -40 C} 1460 -670 0 0 0.15 0.15 {}
T {isolation} -40 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -350 0 0 {name=RI[19:0]
w=0.5e-6
l=36e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -380 0 0 {name=lri1 lab=NB,RI_[1:19]}
C {lab_pin.sym} 0 -320 0 0 {name=lri2 lab=RI_[1:19],TAP}
T {20 segments of 0.5/36, 2.3 MOhm (1.75 to 2.9 MOhm over corners): from 0.2 to 0.5 MOhm the probe
made the front-end loops ring, from 1 MOhm up they kept 78 deg or more. A 10 GOhm meter reads 0.1 to 0.2 mV low.} 40 -360 0 0 0.2 0.2 {}
T {wire loads} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 -50 0 0 {name=CW_TEST
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 0 -80 2 0 {name=lw0a sig_type=std_logic lab=TEST}
C {lab_pin.sym} 0 -20 2 0 {name=lw0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 -50 0 0 {name=CW_TEST_N
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 160 -80 2 0 {name=lw1a sig_type=std_logic lab=TEST_N}
C {lab_pin.sym} 160 -20 2 0 {name=lw1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 -50 0 0 {name=CW_TAP
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 320 -80 2 0 {name=lw2a sig_type=std_logic lab=TAP}
C {lab_pin.sym} 320 -20 2 0 {name=lw2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 -50 0 0 {name=CW_TVBE
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 480 -80 2 0 {name=lw3a sig_type=std_logic lab=TVBE}
C {lab_pin.sym} 480 -20 2 0 {name=lw3b sig_type=std_logic lab=VSS}
