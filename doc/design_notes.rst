Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix that the design now carries. Figures come from runs of `signoff sim` at the corner named; each says whether the core was its schematic or its extracted layout where that matters.

Front end
---------

PC latch at power-up
   With no cascode in the PC branch, PG at 0 V drove PC to 1.3 V. The cascodes then turned off, C1 sat at VSS and held PG low. A diode-connected replica cascode in the PC branch removed the second state.

Bias-amplifier compensation
   A Miller capacitor from PG to C1 without a nulling resistor rang near 40 kHz. The path from PG to C1 has a small transconductance (a source unit, less the part that QA's degenerated collector follows), so the right-half-plane zero gm/(2 pi Cc) fell near the crossover. An RC from C1 to VSS (10 pF, 1.6 MOhm) removed the ring but is not the Miller-compensated five-transistor OTA that the specification names. Cc (5 pF) and Rz (1.9 MOhm, from 2.8 MOhm at slow to 1.2 MOhm at fast) now go in series from PG to C1. Rz exceeds 1/gm of the PG-to-C1 path at every corner (0.5 MOhm at slow, 0.3 MOhm at fast), so the zero lies in the left half-plane. The bias loop has 78.9 to 85.5 degrees at 55 kHz to 79 kHz over the three corners, and C1 follows a 1 mV step of the amplifier's offset with 0.3 % to 1.8 % overshoot and no second swing, settling to 1 % in 20 us to 36 us (stability bench). With Rz shorted the margin falls to 11 to 21 degrees.

Opening the bias loop
   The bench opened the bias loop at PG, between bias_amp and the blocks it drives. Cc stayed closed around the amplifier through C1, and the cut showed a positive local loop that the closed circuit does not have. The amplifier's output now has its own port OUT, joined to PG in cells/frontend.spice, and the bench opens the loop there, ahead of Cc. The cut needs no device of the core, so it also works on the extracted core.

C1 follows PG while QA is off
   With Cc from PG to C1, C1 follows any rise of PG once QA stops sinking current. The start-up bench held the core off by pulling PG to VDD through 300 kOhm, which lifted C1 until the clamp MC_HIGH caught it at C2 + 0.6 V and left QA at 1.94 V (slow) and 1.66 V (typical). The bench now drops the core out as a disturbance would: a 30 kOhm switch onto a rail that lifts PG over 100 us to where a source unit carries 0.03 % of its operating current, which is below the start-up circuit's release level. QA then stays at 1.37 V or less, and the core carries 0.19 % to 0.54 % of its current while held. Note that any zero-current state at full supply leaves QA near C2 + 0.6 V, and only the start-up circuit keeps the core out of it.

Collector leakage at 125 C
   The 14 QA units leak about 85 pA each to the substrate, which added 0.11 % to 0.17 % to IADC. Dummy collectors on the IADC node would have put 0.3 pF on the DAC's switching node. Fourteen off replicas now sit on the node between the IADC source and its cascode, and the front-end error at 125 C is 0.015 % to 0.03 %.

Time-step stalls near zero current
   npn13G2 (VBIC) stalled ngspice with 'timestep too small' whenever the NPNs passed near zero current, during ramps and after a held-off core was released. Self-heating off, abstol and shunt resistors did not cure every case. First-order Gear (maxord=1) did, so every transient bench that starts or holds the core uses it.

Start-up extremes
   QA saturated deeply while the core started, and C1 floated while the core was off. Two clamps from C2 to C1, off in normal operation, hold both. The dumper idled at zero current and stalled the solver when cold, so a trickle now feeds it.

Channels 200 um long in start-up and trickle
   The start-up threshold and the dumper's trickle came from series pairs of 0.5/200 PMOS. During the 10 us supply ramp their midpoints (the dac's TRICKLE_MID, the start-up's LEAK_MID and PULLUP_MID) went to -8.7 V to -9.3 V, and a 200 um channel lies far outside what the model was fitted to. The start-up circuit now compares its PG-slaved sense (2/25 from PG, IPTAT/8) with a PTAT reference from a weak-inversion pair (4/2, 1:8) on a 0.5/350 rhigh of about 0.95 MOhm (started as the next entry describes), and pulls PG down through a current-limited switch until the sense exceeds 1.5 times the reference. The trickle is a 0.3/8 NMOS with its gate on VG, mirrored into DUMP by two 0.5/4 PMOS. No device of either cell is longer than 25 um, besides the rhigh.

Reference start at the slow corner
   The start-up circuit's PTAT reference was started by a 1/1 NMOS with its gate on PG in series with a 1/1 diode, from REF_P to REF_N. At ss, -40 C and 1.8 V the pair needs about two threshold voltages with body effect above REF_N, but after a 10 us supply ramp the bias amplifier holds PG near 1.35 V, so the reference stayed off and the core never started: the whole circuit at slow on the extracted core sat with NB at 0.25 V through its counted window, and the start-up bench at slow (1 ms ramp) read 0.81 %, because the core crept up on leakage. A front end with the schematic core behaves alike in a 3 s deck with a 10 us ramp. The reference now starts from a node Z that two 0.3/25 PMOS in series pull up while REF_N is low and that a 4/2 x 8 mirror of the reference pulls down once it runs; Z drives a 0.3/1 NMOS from REF_P to VSS. The pull-up's gates sit on REF_N, so their drive falls as the reference starts. In the same deck the core starts at all three corners and at every crossed corner, with Z below 25 mV once it runs, and the start-up bench reads 1e-4 % at slow.

Bench artefacts in start-up
   A fixed 0.6 V on VG back-powered the IP while VDD was 0 V, so the bench now ramps VG with VDD. A 1 kOhm hold switch on PG yanked the core and raised VCE to 1.54 V at the fast corner (see also the entry on C1 above).

Replica R1 in the ratio benches
   The headroom and frontend benches divided by an R1 replica that drew its own mismatch, up to 1.2 % away from the sample's own R1, and yield_iadc read 1.53 % (6 of 40 samples above 1 %). A first fix passed the measured IADC through the sample's own four R1 segments with the IP unpowered and read their voltage; it gave 0.879 % worst on the schematic, but on the extracted core the unpowered operating point failed. R1's low end is now a core port of its own, R1N, joined to VSS in cells/frontend.spice. The benches join it to ground through a 0 V source, whose current is dVBE/R1 of the sample's own R1, and read IADC·R1/dVBE as IADC over that current, in either DAC state. The 40 slow samples give 0.921 % worst on the extracted core.

VG and the dumper in the frontend bench
   The frontend bench held VG at 0.6 V at every temperature and kept BS high, so the dumper never carried IADC. VG now follows NB, and IADC is read with BS high (into VG) and with BS low (into the dumper); the worse of the two is the figure. At 125 C the two differ by up to 0.002 % through the switches' well leakage into VG.

Headroom bench coverage
   The headroom bench checked the core's sources and int1's tail only, and gave each replica its source as bulk. It now checks every current-source and cascode device of core, bias_amp, int1 and int2. VDS comes from net voltages, and VDSsat from a replica driven at the device's four terminal voltages with mm_ok=0, so the replica draws no mismatch of its own. With the bulk where it sits, the core's cascodes read 113 mV at slow, not 75 mV.

Operating point with both integrators
   With int1 and int2 in one deck, gmin stepping went singular on the rhigh devices' inner nodes, and 2 of the 40 slow samples found no operating point. The headroom, stability and int2 benches allow 500 Newton steps and shunt every node with 100 TOhm (itl1=500 rshunt=1e14), and all samples converge. The shunt moves the IADC ratio by about 1e-6.

Stability bench
   Opening the bias loop at one input gate of bias_amp left the other input's path through PG and C2 closed. That path is unstable on its own above the follower's crossover, so the loop gain's phase rose from 0 to 250 degrees and the margin read 430 degrees. Both inputs now stay closed, and the loop opens at the amplifier's output.

Follower loop margin, two methods
   The base follower's loop lies wholly inside core. Opened at the follower's gate, with the bias loop and the C2-to-NB capacitor closed, it has 92 to 93 degrees at 9 kHz to 23 kHz over the three corners. An impedance estimate with PG frozen gave 63 to 67 degrees at 2.2 MHz to 5.4 MHz. Both are above 45 degrees. The project's bench reports the first, the return ratio of the follower device.

Integrators
-----------

Positive feedback in int1
   With VG on the output side of the folded cascode the loop was positive. VG now drives the diode side of the fold.

Negative phase margin in int1
   A long-channel second stage and fold mirror (4/8) put the output pole near 1 MHz. MS is now 7u/5u near the sinks' current density (gm 10 uS at typical), with Rz at 7 units (180 kOhm), above 1/gm of MS, and Cc at 1.4 pF. With Rz left at 51 kOhm, below 1/gm of a 10u/4u MS, the margin fell to 44 degrees at fast. int1 now has 69.4 to 85.7 degrees at 0.75 MHz to 1.48 MHz, loaded by Cint1, Cff, int2's sampling capacitor and the wire loads.

Fold sinks and cascodes at the corners
   The NMOS cascodes took their gate from a 2u/12u diode, which sits in strong inversion at fast while the sinks and cascodes stay in weak inversion, so the fold nodes did not track them. The sinks had 49.2 mV to 60.1 mV over VDSsat at slow (5 of 40 samples under 50 mV) and the cascodes 8.5 mV at fast, and MC2 -2.7 mV once every device was measured. The cascode gate now comes from a replica cascode (MCB) on 20 R1 segments carrying IPTAT, so the fold nodes sit at 5 dVBE, 0.20 V at -40 C and 0.35 V at 125 C. This is PTAT like the sinks' VDSsat in weak and moderate inversion, and independent of the rhigh corner. The sinks moved to 20u/14u and MS to 7u/5u, which raises MIRROR and STAGE1 so that the cascodes keep their room at fast. The least margin is now 66.7 mV at slow over the 40 samples (int1's sinks), and 109 mV at fast on either supply (MC2).

Offset of int1
   VG - NB had a sigma of 2.7 mV at slow, mostly from the 20u/2u sinks at gm/ID near 29, and it adds straight to VBE across R2. With the sinks at 20u/14u (gm/ID 16 at slow, 8 at fast) and the input pair at 40u/4u, the headroom bench read a sigma of 0.80 mV over the 40 slow samples on the schematic core, from -2.02 mV to +1.57 mV (int1_offset_mv, signed), and in the CI run of this landing on the extracted core a sigma of 0.93 mV, from -1.59 mV to +2.63 mV. int1 still draws seven IPTAT units.

Floating sampling capacitor at time zero
   With PH1 and PH2 both low at time zero both plates of Cs floated and the operating point failed. The integrator benches start with PH1 high.

VG tracking error
   With a 2.4 pF Miller capacitor VG lagged NB by 6 mV on each V1 ramp. A smaller Cc, for a unity-gain frequency near 1 MHz, halved the lag, which averages out because V1 stays bounded. These figures came from a development deck that has since been removed, and no bench repeats them.

VR recovery after switch edges
   VR has a source impedance of about 0.7 MOhm, and V2 followed its disturbance 2.5 times after every switch edge. A 1 pF capacitor on VR holds it.

Sign of int2's two paths
   The check that a V1 step moves V2 the same way through Cff and through the first transfer lived in a development deck that nothing ran. benches/int2.sp now biases int2 from the front end, steps V1 by 0.1 V and prints both gains: -0.96 through Cff and -0.48 through the transfer at every locked and crossed corner. second_integrator_paths holds their ratio (0.490 to 0.502) above zero.

Crossed corners
---------------

The locked corners pair each process with one supply, one temperature and one set of passives. Six other pairings are kept in corners/crossed.toml, which includes signoff/apptj.toml, and `make crossed` runs the frontend, headroom, stability, startup and int2 benches once at each of them, without mismatch samples. The frontend bench runs at -40, 27 and 125 C and the headroom bench at 1.8 V and 2.2 V at every crossing, as their rows ask. The whole-circuit bench is not part of this run.

=============  =======  ======  =======  =========
crossing       process  supply  temp     passives
=============  =======  ======  =======  =========
ff_1v8_125     ff       1.8 V   125 C    bcs
ss_bcs_m40     ss       1.8 V   -40 C    bcs
ss_bcs_125     ss       1.8 V   125 C    bcs
ff_wcs_m40     ff       2.2 V   -40 C    wcs
ff_wcs_125     ff       2.2 V   125 C    wcs
tt_2v2_m40     tt       2.2 V   -40 C    typical
=============  =======  ======  =======  =========

The figures below come from one run of `make crossed` on this landing's circuit, with the extracted core and every other cell from its schematic. The headroom column gives the least VDS - VDSsat at 1.8 V and at 2.2 V with its device, the margins are those of the bias loop, the follower, int1 and int2, and the clock column gives the clocking bench's worst rail excursion, least PH1-to-PH2 gap and wrong decisions over 300 cycles.

==========  ========  =================================  =======================  =========  ========  =====  ==================
crossing    frontend  least headroom, 1.8 V / 2.2 V      margins (deg)            step       start-up  int2   clocks
            ratio                                                                 overshoot  VCE       paths
==========  ========  =================================  =======================  =========  ========  =====  ==================
ff_1v8_125  0.017 %   109.9 mV (int1 MC2) / 109.9 mV     77.8, 90.8, 69.4, 70.7   1.8 %      0.80 V    0.499  163 mV, 2.33 ns, 0
ss_bcs_m40  0.017 %   64.6 mV (int1 MN2) / 64.6 mV       79.2, 100.5, 70.2, 77.8  1.6 %      1.34 V    0.498  148 mV, 2.21 ns, 0
ss_bcs_125  0.017 %   68.0 mV (core MP_IADC) / 114.2 mV  78.0, 90.8, 69.2, 73.1   1.8 %      0.95 V    0.500  153 mV, 3.06 ns, 0
ff_wcs_m40  0.032 %   43.6 mV (core MC_C2) / 81.9 mV     83.1, 91.5, 84.6, 74.2   0.2 %      1.27 V    0.492  221 mV, 1.29 ns, 0
ff_wcs_125  0.032 %   62.1 mV (int1 MC2) / 62.1 mV       87.3, 88.9, 85.1, 72.4   0.3 %      0.85 V    0.500  187 mV, 1.94 ns, 0
tt_2v2_m40  0.024 %   74.9 mV (int1 MN2) / 74.9 mV       81.9, 94.4, 77.7, 73.1   0.4 %      1.30 V    0.502  210 mV, 1.41 ns, 0
==========  ========  =================================  =======================  =========  ========  =====  ==================

The start-up error stays below 2e-4 % at every crossing, and the clocking bench needed no restart at any of them. One figure misses its row: the core's cascodes at ff with wcs passives, -40 C and 1.8 V (see below).

int1's cascodes at ff and 125 C
   Before int1's cascode bias tracked its sinks, MC2 sat 2.7 mV below VDSsat at ff and 125 C on either supply. The PTAT cascode bias (see Integrators) gives it 109 mV, and the row headroom_fast keeps this case at the fast corner with vdd at 1.8 V and 2.2 V.

PC bias at ss with bcs passives, and at ff with wcs passives
   At ss with bcs passives and 1.8 V, every PG unit whose cascode takes its gate from PC kept only 33.9 mV over VDSsat at -40 C and 9.9 mV at 125 C: the core's sources, int1's fold and load sources and int2's VR source alike. The bcs rhigh raises IPTAT at the slow process, and the PC diode (then 6u/10u) sat high, which left the main devices short while the cascodes kept 170 mV to 480 mV. The PC diode is now 14u/10u (two 7u fingers in the layout), and those crossings give 65.8 mV and 68.0 mV. The same diode leaves the core's cascodes MC_C1 and MC_C2 only 43.6 mV at ff with wcs passives, -40 C and 1.8 V, where the 6u/10u diode gave 65.6 mV; a 10u/10u diode gave 47.9 mV there and 47.4 mV at ss with bcs passives and 125 C (schematic core, `signoff sim corners/crossed.toml headroom`). No size of this diode holds both crossings above 50 mV, because one knob sets the split of the room below VDD between source and cascode, and the two crossings want it moved opposite ways. A PC bias that follows the collector voltage would remove the trade; it is not built. The ff-with-wcs crossing cannot be reached through `at` from a locked corner, so no row holds it, and it stands on the pending list as unmet with its best figure.

Comparator, clocks and level shifters
-------------------------------------

Memory in the latch
   StrongARM outputs wired straight into NAND latch inputs saw a load that depended on the latch's state, so 2 mV inputs always resolved the same way. Inverter buffers and a NOR latch removed the memory.

Retime delay spread
   An rhigh and cap_cmim delay spread from 96 ns (fast) to 272 ns (slow) around 180 ns. A ramp from a 0.3/14 PMOS into 6.5 um by 6.5 um of cap_cmim gave 116 ns to 174 ns, but it held the next gate in its high-gain region for tens of nanoseconds (see Rail excursions below). RETIME now follows four current-starved stages, each slow toward RETIME through a 0.3/6 limiter and fast back, loaded by a 2/2 NMOS gate. The model takes the delay measured in each run.

Non-overlap gap
   Minimum-length gates gave a PH1 to PH2 gap of 5 ns to 6 ns, and gates 5 um long gave 28 ns to 46 ns. The reworked cell makes both phases from 0.45 um gates through a 0.3/1 inverter and a driver; the clocking bench reads 2.45 ns at slow and 1.76 ns at fast as the least gap from the end of PH1 to the start of PH2 over 300 cycles, against the project's row of 1 ns.

Rail excursions and a floating stack node
   Clock edges over- and undershot the rails by 0.3 V to 0.4 V, the inner node of a series stack in clockgen (RETIME_STACK) floated above VDD, and the RC ramp of the old RETIME delay held a gate in its high-gain region. A stop of the whole circuit at the slow and fast corners fell on such an edge, and a floating-point trap placed the first NaN in the MOS model, on the log of a negative number. clockgen, comparator and level_shift carried no wire load on their inner nodes. Each inner node now has 1 fF to 5 fF, each series stack opens its rail-side device first so that its inner node stays inside the rails, the level shifters' loads and the delay inverters are short enough not to feed their input edge through, and RETIME comes from the current-starved stages above. The clocking bench (runs of `signoff sim signoff/apptj.toml clocking` at slow and fast on this landing's cells, schematic) runs the three cells alone over 300 cycles, with no stop at either corner, watches all 47 of their nets, and reads the worst excursion beyond a net's own rail: 141 mV at slow and 197 mV at fast, against the project's row of 300 mV, a junction's forward drop at 125 C.

Decision level in the clocking bench
   The clocking bench drives V2 through 100 kOhm and 100 fF and VR through 700 kOhm and 1 pF, as int2 drives them. It reads the threshold that explains the most decisions: V2 - VR = +24.5 mV at slow and +36.6 mV at fast. The strobe's kickback lands on V2's 100 fF and VR's 1 pF unequally in this bench, which is a likely cause of the shift; the threshold was not traced further. No decision more than 20 mV from that threshold went the wrong way at either corner. In the modulator an offset at the comparator is divided by the gain of both integrators, and the whole circuit agrees with the model at every corner.

Strobe kickback
   Each strobe kicks 10 fC to 20 fC into V2 and VR, about 10 mV to 20 mV on VR's 1 pF. The loop tolerates it, because it lands equally on both inputs.

VBE test tap
------------

Isolation of the test port
   The trim reads VBE at NB through vbe_tap, a transmission gate behind a string of rhigh. NB's only drive is the base follower, which carries just the NPNs' base currents, so whatever the port puts on NB lands on a high-impedance node inside the follower and bias loops. With 196 kOhm of isolation and a 100 pF probe on the port, the bias loop opened at the amplifier's output had a phase margin of -57.7 deg at typical and the follower loop's phase rose through 360 deg around its crossing. A sweep of a plain resistor to 100 pF gave -74 deg at 200 kOhm, 78 deg at 500 kOhm, 98 deg at 1 MOhm and 90 deg at 2 MOhm. The string is now 20 segments of 0.5/36 um (1.75 to 2.9 MOhm over the resistor corners). The stability bench opens both front-end loops with the tap off and on, the port loaded by 100 pF and 10 GOhm, and at the fast corner 1 pF, 10 pF and 1 nF of probe kept 78 to 92 deg (a deck with the probe changed, run once).

Whole circuit
-------------

No operating point for the whole circuit
   ngspice found no operating point for the whole sensor: gmin stepping went singular on the rhigh devices' inner nodes, and the fallback stalled in QA. The front end alone, and either integrator with it, converged. The sensor bench therefore powers the circuit up from 0 V over 1000 us with RST held and the clock stopped. The core starts after about 125 us and settles to 0.01 % by 400 us. A converting run started from an operating point seeded with the powered-up node voltages did converge with a 1 TOhm shunt on every node, but it then stalled at the DAC edges, so the bench runs power-up and cycles as one transient.

NPN self-heating
   With the kit's self-heating network on, the thermal node received NaN and the operating point of the front end with both integrators failed. Every npn13G2 of the schematics runs with selft=0. Below 1 uW a unit heats by less than 10 mK, so the thermal network only hurt convergence. The extracted core lists its NPNs without selft, so the kit's default (on) applies there; every bench runs on it as extracted (see Layout). On the extracted core the whole circuit first stopped in the counted window at typical; a floating-point trap placed the first invalid operation in the MOS model (a log of a negative number in a 0.3/3 keeper of the comparator's flip-flop), not in the NPN, and turning selft off on any group of NPNs only moved the stop. With the reworked clock cells and the restarted stretches below it converts at every corner.

Time-step stalls in the whole circuit
   With second-order Gear the whole circuit stalled in the NPNs at power-up and about 215 ns after a clock edge, where BS switches and the dumper's current collapses to its trickle. With first-order Gear it stalled instead on CLKL edges at the slow corner (526.5 us) and the fast corner (579.6 us). ngspice named QA only because its pointer to the last VBIC failure is never cleared; the solution turned to NaN in the MOS model first. Looser reltol, a 5 fF or 10 fF shunt, the KLU solver, abstol of 10 pA and 50 Newton iterations a step each only moved the stop. The circuit causes (rail excursions of the clock edges, a floating stack node, an RC ramp in a logic gate, and 200 um channels in start-up and trickle) are removed, but a single first-order run of the reworked circuit still stopped at typical (1082.75 us, schematic). The bench therefore powers up with first-order Gear and runs the reset and counted cycles as stretches of 32 cycles with second-order Gear, each restarted from every node voltage in the middle of PH1, where no clock edge is near, and one restart falls at the release. A stretch that stops is rerun from the same state for one period with first-order Gear and then continues; every retry is printed, and solver_stops counts them. On the extracted core, runs of `signoff sim signoff/apptj.toml sensor` at this landing needed no retry at typical and slow, 8 at fast and 7 at ff, 1.8 V, 125 C, and each gave the model's mu exactly; the typical, fast and ff runs came before the start-up fix below, which changes only the power-up. In the CI run of the landing that drew the core typical needed one retry, slow none, fast 8 and ff at 1.8 V 7, and in the CI run that added the test tap none, none, 8 and 7, each time with the model's mu at each corner (README). One stop at slow, before the start-up fix, came from a core that had never started (see Reference start at the slow corner): its rerun stopped again, and a floating-point trap placed the first invalid operation in the MOS model of an extracted cascode, not in the NPN.

Faster settings against a reference
   The counted window runs second-order Gear with trtol=20 and a 200 ns step limit. A reference run at typical on the schematic, with trtol=7 and a 20 ns step limit from the same release state, gave the same 256-cycle average (mu = 0.48047, 123 ones) as the run solver, with 1708 s of CPU against 1091 s. Both runs restarted at the same moments and neither needed a retry. A comparison with one unbroken run cannot be made, because that run stops at typical too; the reference stands in for it.

Run time
   A first sensor deck with a 5 ns maximum step, first-order Gear and reltol=1e-4 took 19 s for each clock cycle, about 85 minutes for a corner, and the first landing still took 11 s a cycle. Second-order Gear in the counted window, the supply ramp in 50 straight segments and the leaner clock cells bring a corner to the CPU time recorded in the README, which is still above the target of 10 minutes.

Layout
------

The core is drawn by layout/core.tcl in Magic. `make layout` writes build/gds/core.gds, after layout/pcells.py has written the kit's KLayout PCells for R1 and C_FB into build/gds/core_pcells.gds. The kit's fixed npn13G2 cell and the PCells are read with `gds readonly true`, so their layers reach the GDS unchanged. Every other shape is painted by the script. doc/core_layout.png is made from the GDS by layout/png.py (`make doc/core_layout.png`).

.. image:: core_layout.png

The NPN array, R1 and the NMOS devices sit in a row above one n-well that holds every PMOS device. C_FB lies over the free end of that well.

========================= ==========================================================================================================
group                     arrangement
========================= ==========================================================================================================
NPN array                 6 x 6 kit cells at 5.8 um x 6.21 um, which share their substrate rings. QA (14) and QB (2) fill the inner
                          4 x 4 with QB at the two diagonal centre sites. The ring holds the 14 QL replicas and six dummies (QD) on
                          VSS. The outer ring is contacted to VSS.
sources and cascodes      Nine strips, each a half source unit (8u/25u) below its half cascode (8u/2u) on one diffusion, in the order
                          dummy, C1, C2, IADC, PC, IADC, C2, C1, dummy. The dummies (MP_DUMMY, MC_DUMMY) have every terminal on VDD.
beta mirror               Five 2u/10u strips in the order dummy, DB, IADC, DB, dummy (MB_DUMMY on VDD).
MC_HIGH                   2u/2u in the same well.
R1                        Six rhigh PCells of 2 um x 36 um. The middle four are joined in series, the outer two (R_DUMMY) sit on VSS.
MF, MN_PC, MC_LOW         MF as five 20u/2u fingers, inside a substrate ring on VSS.
C_FB                      cmim PCell of 18.2 um x 18.2 um. The top plate reaches C2 through TopMetal1, the bottom plate NB through
                          a via stack from the follower's source line.
========================= ==========================================================================================================

Each gap between two NPN rows carries three metal-2 tracks in the order C1, MID_IADC, C2, so C1 and C2 see the same neighbours and the same length of wire. E1 runs on metal 4 over each row's emitters, and NB on metal 1 along each row's bases to buses at both ends. The QB emitters reach VSS on metal-3 tracks tied to both sides of the substrate ring. The net names that the testbenches probe are labelled on metal: E1, MID_C1, MID_C2, MID_IADC, MID_PC and R1_1 to R1_3, besides the eleven ports.

The dummies are in cells/core.sch as well, with every terminal on one rail. They carry no current in the schematic, and LVS drops them as shorted devices.

Results
~~~~~~~

All figures below come from `signoff run signoff/core.toml` on the extracted layout, in the CI run of this landing.

=========================================================== ==========================================
check                                                       result
=========================================================== ==========================================
DRC, kit KLayout deck                                       no violation
LVS                                                         64 devices and 11 ports match
area                                                        8008 um² (104.8 um x 76.4 um)
frontend_ratio_extracted at -40, 27, 125 C, typical         0.019, 0.020, 0.023 %
frontend_ratio_extracted at -40, 27, 125 C, slow            0.027, 0.029, 0.032 %
frontend_ratio_extracted at -40, 27, 125 C, fast            0.014, 0.014, 0.018 %
planted fault (QB emitter via missing)                      caught by LVS
=========================================================== ==========================================

The extracted wiring totals 494 fF in that run. The table compares each net that had a wire-load estimate in the schematic with an earlier extraction of the layout (`signoff extract signoff/core.toml core`, before the R1N port and the wider PC diode, 484 fF in all), all coupling included.

====== ============ ========= =====================================================================
net    extracted    estimate  main part
====== ============ ========= =====================================================================
C1     62 fF        20 fF     21 fF to MID_IADC, 9 fF to IADC, 10 fF to VSS
C2     67 fF        20 fF     21 fF to MID_IADC, 9 fF to IADC, 15 fF to VSS
NB     57 fF        30 fF     25 fF to VSS
E1     21 fF        10 fF     10 fF to VSS, 7 fF to NB
PG     155 fF       50 fF     143 fF to VDD, of which about 122 fF is the source units' gate area
PC     37 fF        30 fF     14 fF to VDD, of which about 10 fF is the cascodes' gate area
IADC   23 fF        20 fF     9 fF each to C1 and C2
DB     23 fF        10 fF     11 fF to VDD, of which about 5 fF is the beta mirror's gate area
====== ============ ========= =====================================================================

Failures met
~~~~~~~~~~~~

Latch-up spacing of a lone PMOS
   A first 16u/25u PMOS from Magic's generator, with no well tie, failed LU.a (P+ Activ in the n-well farther than 20 um from an n-well tie). Every PMOS device now sits inside one well with a tie ring on VDD, and the NMOS devices inside a substrate ring on VSS.

Port labels on the kit's text layer
   The kit's npn13G2 cell carries its C, B and E names as text on layer 63/0. LVS takes only labels on a metal layer of the top cell, so every port and probed net is labelled there by the script.

Top cell renamed by save
   A `save build/gds/core` in the script renamed the top cell to its path, so sign-off found no cell core in the GDS. The script now only writes the GDS.

Minimum metal area at stacked vias
   Pads of 0.32 um square between two stacked vias failed M2.d and M3.d (0.144 um²) on the QA emitters and the VSS track ties. The pads between two vias are now 0.4 um square.

Gate bars against the diffusion
   The poly bars that join the gates of MF and MC_LOW started at the diffusion's edge and failed Gat.d (0.07 um from Activ) over each source and drain. The bars now start 0.25 um above the diffusion, and the gates run up into them.

Ideal wire loads in the schematic
   LVS refuses the cparasitic wire loads of cells/core.sch, which no layout can draw. They are removed now that the extracted netlist carries the wiring, and the core is simulated from its layout.

Coupling between the collectors
   With the C1 and C2 tracks side by side in each gap of the NPN array, on the left buses and above the PMOS strips, C1 and C2 were coupled by 36 fF. MID_IADC and IADC now run between them, which leaves 4.7 fF and puts the same load on both.

Gate area counted as wiring
   The kit's Magic extraction rules give every poly area, gates included, 87 aF/um² to the substrate or well. The MOS models carry the gate capacitance already, so the extracted netlist counts it twice: about 122 fF on PG, 18 fF on FG, 10 fF on PC and 5 fF on DB. The error lies on the safe side and is left in.

Self-heating in the extracted NPNs
   The extracted netlist lists each npn13G2 with nx=1 only, so the kit's default selft=1 applies where the schematic has selft=0. apptj.toml gives the core its layout, so every bench, the whole circuit included, runs on the extracted core with self-heating on in the core's NPNs, and every row holds at every corner it names in the CI run of this landing (README).

Floating resistor bodies
   The extraction gives each rhigh segment a body node of its own, which holds about 9 fF to VSS and connects to nothing. R1's capacitance to the substrate is therefore missing from the simulation. A 25 kOhm segment with 9 fF has its pole near 700 MHz, far above every loop of the front end.

Decimator
---------

rtl/decimator.sv is a Hogenauer sinc² filter: two 26-bit integrators on every clock, and two combs at the end of each 6,400-cycle stage. Every second comb output is a word, so each word counts the 12,800 bits of its own conversion with the triangular weights of the model. The arithmetic wraps modulo 2^26, which is exact because full scale (40,960,000) is below 2^26. The release of rst_n passes through two flip-flops, and bs is delayed by the same two flip-flops, so the first bit sampled after the release is the first bit counted.

============================================== ==================== ============================================================
run                                            figures              source
============================================== ==================== ============================================================
`signoff sim signoff/apptj.toml decimator`     failures 0, unknown  RTL in Icarus 13.0, three streams of 3 conversions each
                                               outputs 0            (mu 0.20, 0.50, 0.85) and a reset midway through the second
                                                                    conversion of the 0.50 stream, 11 words in all
`signoff sim signoff/apptj.toml flow`          route violations 0,  stock OpenROAD flow at the slow and fast corners with a
                                               setup slack 2124 ns, 5 % derate, timed one corner at a time on the extracted
                                               hold slack 0.118 ns  wiring; 1289 cells (19,347 um² of cells, fill aside) on a
                                                                    217.7 um by 217.7 um die
============================================== ==================== ============================================================

The hold slack is least at the fast corner (0.292 ns at slow). Setup slack is large because the clock runs at 320 kHz, and the input and output budgets of 1000 ns take the most of it. The KLayout check runs the kit's main and extra rules on the routed GDS, without the density rules, which apply after fill at the level above. The planted fault (integrators and combs one bit short) leaves every word of the 0.85 stream wrong and passes the other streams, so the bench reports 3 failures.

Failures met
~~~~~~~~~~~~

Unknown outputs from a concatenation
   Icarus 13.0 returned 1 from `$isunknown({data, valid})` while both outputs were known. A short test with constants gave the same wrong result when other `$isunknown` calls shared the statement, and the right one when the concatenation stood alone, so the cause was not pinned down. The testbench now tests each output alone. A planted fault that leaves data without reset is still counted at every clock edge.

Noise in the bitstreams
   model.modulator.run first held one mu for a whole call, so the bitstream generator ran it one cycle at a time and restarted it after each DAC edge. run now takes one ratio for each cycle, and the generator passes the noisy sequence in one call. The planted fault still leaves the three words of the 0.85 stream wrong.

KLayout DRC reports
   The kit's DRC runner merges the main and extra rules' reports into one file and exits non-zero when it finds a marker. The flow script first expected two reports and failed on a clean layout. It now checks that both decks ran to their end in their own logs and counts the items of the merged report.

Model
-----

The figures in this section come from the model bench on the extracted core, with bias_amp, startup, dac and int1 from their schematics: `signoff sim signoff/apptj.toml model --corner typical,slow,fast --samples 40 -j 3` and single runs at each corner with `--samples 0`.

Crossed corners and the alpha trim
   The locked corners pair wcs resistors with wcs HBTs and bcs with bcs, where the Is shift offsets the IPTAT shift. Every other pairing shifts VBE by a PTAT amount, up to 20.9 mV at 27 C, and moves X = VBE/dVBE by a constant: 0.148 for bcs rhigh with a typical HBT, 0.30 for bcs rhigh with a wcs HBT. The alpha trim at 27 C cannot remove a constant offset of X. It leaves 1.6 C at 125 C for the first pairing and 3.1 C to 3.2 C for the second at the nominal corners, and 2.8 C to 3.9 C over the 120 mismatch samples, against 2.0 C. The model therefore has a second trim mode, in which the trim also reads VBE at NB and takes the PTAT shift s = VBE(27 C) - 0.6285957 V out of X as the constant s·X(27 C)/VBE(27 C) before it sets alpha. With that trim the worst pairing leaves 0.065 C to 0.072 C at the nominal corners and 0.574 C over the samples. It reads VBE through vbe_tap, a test switch from NB to the port TVBE (see VBE test tap), which is a schematic cell and is not drawn.

Temperature-dependent mirror mismatch
   After the VBE trim the mismatch samples leave up to 0.57 C, mostly as a slope over temperature. In those samples IADC/IPTAT drifts with temperature (from -0.64 % at -40 C to -0.34 % at 125 C in slow sample 3), because the threshold mismatch of the PMOS sources gives a current error of gm/ID·ΔVT and gm/ID changes as IPTAT rises by a factor of 2.6. That is a gain error of X that changes with temperature, which no one-point trim removes. It keeps the 0.5 C stretch row out of reach in 3 of the 120 samples (0.51 C to 0.57 C, sample 35 at every corner). Dynamic element matching of the mirrors, which is later work, would remove it.

Operating point of the model bench
   The front end with int1 holding VG found no operating point at -40 C without a 100 TOhm shunt on every node, because gmin stepping went singular, as in the headroom bench. With the shunt the plain Newton start still failed and spent about 500 iterations before gmin stepping took over, so the bench goes straight to gmin stepping (noopiter). ngspice solves the first point of each sweep from scratch, about 2 s of a run.

Jumps in the temperature sweep
   With reltol 1e-4 from the configuration and ngspice's default gmin of 1 pS, single points of a sweep came out up to 0.9 mV off in VG while their neighbours agreed to microvolts (fast corner, sample 36, 92 C, 1.8 V). That read as 0.72 C/V of supply sensitivity. reltol 1e-5 or gmin 10 fS alone left jumps of 0.2 mV to 0.6 mV, and both together, on a grid of 8.25 C, still left jumps in 3 of 120 runs, one of them hundreds of millivolts. The self-heating nodes of the extracted NPNs (see Self-heating in the extracted NPNs under Layout) were suspected, but the sweep of fast sample 36 with every npn13G2 of the core set to selft=0 in a copy of its netlist still jumped by 0.11 mV, so they are not the whole cause, and the cause was not found. Finer grids helped: on a grid of 2.06 C the three runs that jumped at 8.25 C ran smooth. The bench solves to reltol 1e-5 with gmin 10 fS on a grid of 4.125 C, and refuses a sweep whose int1 offset bends by more than 0.1 mV between grid points, so a jump stops the run instead of moving a figure. All 123 runs of the 40-sample set passed that check, with at most 0.056 mV.

Resolution
   The .noise estimate gives a sigma of mu of 8.6e-5 over 100 conversions of 40 ms at typical (30.9 mK), 1.1e-4 at slow (39.5 mK) and 6.4e-5 at fast (23.2 mK), against 2.8e-5 (10 mK). From 0.25 Hz to 25 Hz, 84 % of the noise power at the summing node comes from int1 (the fold sinks MN1 and MN2 and the input pair MI1 and MI2, about 20 % each, as flicker noise that adds to VBE across R2), 8 % from the core's C1 sources and 7 % from its IADC sources. Every rhigh segment makes noise, 0.3 % of the total. The plan expected the mirror's flicker noise to dominate.

   With the flicker parameters of every int1 device set to zero in a copy of the noise deck, and the spectra taken through the bench's own estimate, the floor is a sigma of mu of 2.28e-5 (8.2 mK) at typical, set by the core's 8u/25u PG sources (the C1 and C2 branches and the IADC sources, about half each). A first estimate of 3.4e-5 that took int1's share out of the power with BS high was too high, because the part that BS high adds counts only μ² times. int1's flicker noise must therefore fall by about 27 times in power. Three attempts on copies of int1, each run through the model bench at typical, fell short:

   ======================================================  =========  ==============  ==========================================
   int1 change                                             figure     int1 margin     cost
   ======================================================  =========  ==============  ==========================================
   as built (MI1, MI2 40u/4u; MN1, MN2 20u/14u)            30.9 mK    80.3 deg        
   (a) input pair 80u/8u, fold sinks 40u/28u (4x area)     18.1 mK    51.7 deg        none of the rows run (stability, headroom)
   (b) input pair 160u/16u, fold sinks 80u/56u (16x area)  13.1 mK    16.9 deg        int1, bias-loop margin 17.8 deg, step 8.3 %
   (c) (a) with one R1 of rhigh in each sink's source,     15.5 mK    54.4 deg        headroom_fast -27.4 mV (int1 MC2)
       cascode bias raised by 2 dVBE
   ======================================================  =========  ==============  ==========================================

   In (b) the input pair's 2560 um² gate loads NB, and in (c) STAGE1 stays where MS sets it while the fold nodes rise, so int1's cascode MC2 leaves saturation at the fast corner. Larger devices cannot close the gap: once the pair and the sinks grow, int1's fold sources MP1 and MP2 follow as the next contributors. The row needs int1's flicker noise removed outright, by chopping the first integrator, which is later work. The design keeps int1 as built, and the resolution row stands unmet at 30.9 mK on signoff/pending.

Samples that stopped in the model bench
   With vbe_tap in the sweep deck, and an operating point at 27 C with the tap on after the sweeps, the model bench stopped in 4 of the 120 samples of `signoff sim signoff/apptj.toml model --corner typical,slow,fast --samples 40 -j 3` on the extracted core. In typical sample 9 the operating point with the tap on found no solution ('Timestep too small' in the core's NPN x39 after gmin and source stepping failed), in slow sample 18 the 2.2 V sweep stopped at 5.375 C in the same device, in typical sample 27 the 2.2 V sweep started at -40 C in the zero-current state, and in fast sample 8 int1's offset jumped between 67 C and 71 C. Every failure lay in a point solved from scratch or in the steps after it. A fresh run of each failing sweep, and one with selft=0 on every extracted NPN, still failed in two of the four. Swept from 125 C down, all four passed, but slow sample 12, which had passed from -40 C up, then found no first point at 125 C (a singular matrix at the inner nodes of x67, one of the dummies with every terminal on VSS). No single direction served every sample, and the cause inside the kit's VBIC model was not found. Each sweep therefore runs in a deck of its own from 125 C down and, if that stops or fails the bench's checks, again from -40 C up; the bench prints every such retry. The tap's reading ends at 27 C the same way.