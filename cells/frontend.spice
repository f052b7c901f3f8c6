* apptj front end

.subckt frontend VDD VSS BS VG PG PC NB

* NPN core and IPTAT sources, the follower's gate FG on C2, R1's low end on VSS
xcore VDD VSS PG PC NB C1 C2 DB IADC C2 VSS core

* collector-equalising loop, the amplifier output OUT on PG
xamp VDD VSS PG C1 C2 PG bias_amp
xstart VDD VSS PG startup

* 1-bit DAC and dumper
xdac VDD VSS IADC BS VG dac

.ends frontend
