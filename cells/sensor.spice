* apptj sensor top level

.subckt sensor VDD VDDD VSS CLKL RSTL BSL TEST TVBE

* supply-domain crossings
xshift VDD VDDD VSS CLKL RSTL BS CLK RST BSL level_shift

* clocks
xclock VDD VSS CLK RST PH1 PH2 STROBE RETIME clockgen

* front end and DAC
xfe VDD VSS BS VG PG PC NB frontend

* VBE at NB on the test port, for the trim
xtap VDD VSS NB TEST TVBE vbe_tap

* loop filter
xint1 VDD VSS PG PC NB VG V1 RST int1
xint2 VDD VSS PG PC V1 VR V2 PH1 PH2 RST int2

* quantiser
xcmp VDD VSS V2 VR STROBE RETIME BS comparator

.ends sensor
