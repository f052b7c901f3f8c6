Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation on the kit's model parameters. A second review of the plan added two cases (R1 and R2 below). A review of the first landing, by reading its netlists and rerunning the short benches at their corners, added the cases S1 to S11, a run of every block's bench at crossed corners added X1 to X2, the whole circuit on the drawn core added W1, the drawn core added L1 to L4, and a review of the VBE test tap, by hand calculation and small decks on the project's own netlists, added T1 to T4. Each finding is listed with the failing case, its severity, the fix that the design carries and the test or run that covers it. A finding whose row is still unmet stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A delayed, non-inverting SC second integrator with an unswitched feed-forward capacitor gives the proportional path the opposite sign of the integral path, and the loop diverges (x1 past 4.5 DAC steps by cycle 21 at μ = 0.512).
     - high
     - int2 is an inverting, non-delayed SC integrator, so Cff and Cs enter the summing node with one sign. The comparator sets BS when V2 is below VR.
     - sensor bench (sensor_agreement_typical, sensor_agreement); test_decision_polarity in tests/test_modulator.py; int2's sign in the int2 bench (second_integrator_paths)
   * - 2
     - Allowing x1 within ±1.5 steps lets two runs end 3 steps apart (0.0117 over 256 cycles), and a reset that left V1 at VBE gave an offset the model did not share.
     - high
     - The model starts from the circuit's own state at RST release (V1, V2, BS and the release phase). Cs/Cf = 0.5 and Cff/Cf = 1 keep x1 within ±0.72 steps of its mean from μ = 0.2 to 0.85.
     - sensor bench; test_x1_stays_within_one_step_of_its_mean and test_start_state_moves_the_window_average
   * - 3
     - A re-timing flip-flop clocked by STROBE adds a whole cycle of loop delay that the model lacks (0.0117 at typical).
     - high
     - clockgen makes RETIME a fixed delay after STROBE. The sensor bench measures that delay and the model carries it.
     - sensor bench (delay_ns); test_charge_balance_over_the_window
   * - 4
     - BS from the analog domain would swing to 2.2 V into 1.2 V standard cells, and a 1.2 V CLK into hv gates leaves the PMOS on.
     - high
     - level_shift on VDDD shifts CLK and RST up and BS down. Corners carry vdd_core.
     - sensor bench drives CLKL and RSTL from kit inverters on VDDD and loads BSL with a kit inverter (supply_current, sensor rows)
   * - 5
     - A 5 pF Cint1 lets one DAC step move V1 by 0.77 V at the fast corner, more than the output can swing.
     - medium
     - Cint1 is 10 pF. Cff and Cs are counted as loads on V1.
     - sensor bench at every corner and at ff, 1.8 V, 125 C (v1_min_v, v1_max_v over the counted window)
   * - 6
     - Releasing start-up on a voltage at NB lets go while the NPNs carry 1e-9 of IPTAT, and the bias loop then drains the start current.
     - high
     - startup releases on a PG-slaved current sense and acts on PG only.
     - startup bench (startup, startup_vce), with a supply ramp and a held-off core in one deck
   * - 7
     - The collector estimate left out the follower's body effect, which leaves no headroom for two stacked PMOS at the slow corner.
     - high
     - Body effect in the budget, main devices near gm/ID of 10 at the slow corner, weak-inversion cascodes, PC set for both.
     - headroom bench over 40 samples at slow (yield_headroom, yield_iadc), and at fast on both supplies (headroom_fast)
   * - 8
     - The 10 % area sigma of each npn13G2 gives a 3.9 % gain error on dVBE, which a kelvin-scale trim leaves at 2 C to 4 C.
     - high
     - The one-point trim sets the weight α of dVBE, which removes every gain error of VBE/dVBE. m = 25.
     - model bench (temperature_error, bitstream_range_low, bitstream_range_high); test_gain_error_of_x_trims_out in tests/test_model_trim.py
   * - 9
     - Collector-substrate leakage at 125 C adds about 0.17 % to IADC at the slow process.
     - medium
     - Leakage is budgeted in the front-end row.
     - frontend bench at 125 C at every corner (frontend_ratio)
   * - 10
     - The planned run times overfill a two-core runner.
     - medium
     - Fixed cycle counts; the counted window runs in stretches with second-order Gear, and the sensor transient is timed at every corner.
     - CI wall time and the sensor transient's CPU time in the README
   * - 11
     - The β residual written as IPTAT·(1 - Δβ/(2β)) is wrong by a factor of β.
     - low
     - IADC = IPTAT·(1 - (βB - βA)/(2·βA·βB)).
     - test_beta_residual_with_kit_betas in tests/test_frontend.py; test_beta_compensation_taken_out in tests/test_model_trim.py; the model bench prints the error without the compensation (temp_error_uncompensated_c)
   * - 12
     - The resolution estimate depends on the lowest frequency integrated, which was not fixed.
     - medium
     - Resolution is the σ of 100 consecutive 40 ms conversions, with noise from 0.25 Hz up.
     - model bench (resolution), unmet at 30.9 mK at typical; test_white_noise_reads_back_its_sigma in tests/test_model_noise.py
   * - R1
     - A die with fast rhigh and a typical HBT raises VBE/dVBE by 0.148 at every temperature. The α trim at 27 C then leaves about 1.5 C at 125 C, about 2.65 C in total. The locked corners pair only wcs with wcs and bcs with bcs, where the Is shift offsets the IPTAT shift.
     - high
     - The model bench takes the worst over every pairing of resistor and HBT corners. The trim at 27 C also reads VBE at NB and takes its PTAT shift out of X (the vbe trim), which needs a test port that is not drawn yet.
     - model bench (temperature_error over the nine pairings, temp_error_alpha_c beside it); test_ptat_shift_of_vbe_stays_with_alpha_and_goes_with_vbe in tests/test_model_trim.py
   * - R2
     - At slow, -40 C the base follower carries only the base currents, so its loop with NB's capacitance may have a few degrees of phase margin, and a margin taken with the follower loop closed does not show it.
     - high
     - core carries a 0.5 pF capacitor from C2 to NB. The stability bench opens the follower loop at the follower's gate as well as the bias loop at PG, and reports the smaller margin as bias_pm_deg. With the capacitor the follower loop has 92 degrees at 9 kHz at the slow corner.
     - stability bench (bias_loop_stability, and the project's own row follower_loop_stability)
   * - S1
     - The whole circuit stopped at the slow and fast corners with 'timestep too small'. The solution turned to NaN first in the MOS model (a log of a negative number in PSP103), not in the NPN. Clock edges over- and undershot the rails by 0.3 V to 0.4 V, a floating stack node in clockgen sat above VDD, the RETIME delay held a gate in its high-gain region on a slow RC ramp, and 0.5/200 PMOS pairs in dac and startup went to -9 V at their midpoints during the supply ramp.
     - high
     - Wire loads on every inner node of the clock cells, stack devices that open in an order that keeps the inner node inside the rails, RETIME from four current-starved stages, and the start-up threshold and trickle from devices of ordinary size. Stops remain (8 at fast, 7 at ff and 1.8 V, 1 at typical in the CI run), so the counted window runs in stretches restarted in the middle of PH1, and a stretch that stops is rerun for one period with first-order Gear from the same state; every retry is printed (solver_stops).
     - clocking bench (clock_rail_excursion, phase_nonoverlap, comparator_decisions); sensor bench at every corner and at ff, 1.8 V (sensor_agreement, sensor_agreement_fast_low_supply)
   * - S2
     - The whole-circuit run cost 11 s of CPU a clock cycle with first-order Gear at reltol 1e-4.
     - medium
     - Second-order Gear with trtol=20 and a 200 ns step limit in the counted window, and the supply ramp in 50 straight segments. A reference run at trtol=7 and a 20 ns step limit from the same release state gives the same 256-cycle average at typical.
     - sensor bench (transient_cpu_s, solver_stops); the reference comparison in the design notes
   * - S3
     - yield_iadc divided by a replica R1 that drew its own mismatch, up to 1.2 % away from the sample's R1.
     - high
     - R1's low end is a core port (R1N); the benches read R1's own current through a 0 V source and divide IADC by it, in both DAC states.
     - headroom bench (yield_iadc), frontend bench (frontend_ratio), on the extracted core
   * - S4
     - The headroom bench checked only the core's sources and int1's tail; int1's fold sinks and NMOS cascodes fell below 50 mV at slow and fast, and their cascode bias (a 2/12 diode) did not track them.
     - high
     - int1's cascode bias comes from a replica cascode on 20 R1 segments carrying IPTAT. The bench measures every current-source and cascode device of core, bias_amp, int1 and int2 against replicas with the device's own bulk.
     - headroom bench (yield_headroom at slow over 40 samples, headroom_fast at fast on both supplies)
   * - S5
     - The bias amplifier was compensated by an RC from C1 to VSS, not by the Miller capacitor and nulling resistor that the specification names, and the bench opened the loop where Cc stayed closed.
     - medium
     - Cc (5 pF) and Rz (1.9 MOhm) in series from PG to C1; the amplifier's output has its own port OUT, and the bench opens the loop there.
     - stability bench (bias_loop_stability, bias_loop_step); the planted nulling-resistor fault
   * - S6
     - The stability bench opened the follower loop by editing a device inside the core's netlist, which extraction renumbers.
     - high
     - The follower's gate is a core port (FG), joined to C2 in cells/frontend.spice, and the loop opens there.
     - stability bench on the extracted core (follower_loop_stability)
   * - S7
     - The frontend bench held VG at 0.6 V and never engaged the dumper.
     - medium
     - VG follows the sample's VBE; the ratio is read in both DAC states and the worse is the figure.
     - frontend bench (frontend_ratio), core sign-off (frontend_ratio_extracted)
   * - S8
     - Three deliberate changes to the sensor analysis (the release BS inverted, delay and gap swapped, x2 negated with an offset), and dropping the replicas and the dumper from the VCE maximum, left every test green.
     - medium
     - Known-answer cases built from the model with BS = 1 at release, a delay unequal to the gap and x2 not zero, and cases where a replica and the dumper each carry the peak VCE.
     - tests/test_sensor_analysis.py
   * - S9
     - int1's offset (VG - NB, σ 2.7 mV at slow) adds straight to VBE across R2 and was not budgeted.
     - medium
     - Fold sinks at 20u/14u and the input pair at 40u/4u; the headroom bench prints the offset of each sample (int1_offset_mv) for the model.
     - headroom bench over 40 samples at slow (int1_offset_mv); the model bench carries each sample's own offset through int1 holding VG (int1_offset_27_mv)
   * - S10
     - Three development decks were run by nothing, and the review cited one of them for int2's sign.
     - low
     - int2's sign became the int2 bench with its own row; the other decks are removed.
     - int2 bench (second_integrator_paths)
   * - S11
     - V1 comes within about 45 mV of the second stage's ceiling at the fast process and 125 C, and the ceiling falls with the supply.
     - medium
     - The sensor bench prints V1's extremes over the counted window, and the whole circuit also runs at ff, 1.8 V, 125 C.
     - sensor bench (v1_min_v, v1_max_v; sensor_agreement_fast_low_supply, npn_vce_fast_low_supply)
   * - X1
     - At ss with bcs passives and 1.8 V, every source unit biased from PC kept only 33.9 mV (-40 C) and 9.9 mV (125 C) over VDSsat: the PC diode (6u/10u) sat high when the bcs rhigh raised IPTAT at the slow process.
     - high
     - The PC diode is 14u/10u (two 7u fingers). It leaves the core's cascodes 43.6 mV at ff with wcs passives, -40 C and 1.8 V; no diode size holds both crossings above 50 mV (6u, 10u and 14u tried), so that crossing stands unmet on the pending list.
     - make crossed (outside CI, recorded in the design notes); no row reaches these crossings through vdd and temp
   * - X2
     - int1's NMOS cascodes sat 2.7 mV below VDSsat at ff and 125 C on either supply.
     - high
     - int1's PTAT cascode bias (S4).
     - headroom bench (headroom_fast at the fast corner, 1.8 V and 2.2 V)
   * - W1
     - At ss, -40 C and 1.8 V the start-up circuit's reference, started by a PG-gated NMOS in series with a diode, stayed off after a 10 us supply ramp, because the bias amplifier held PG near 1.35 V; the core never started.
     - high
     - The reference starts from a node that a weak PMOS pair pulls up while the reference is off and a mirror of the reference pulls down once it runs.
     - startup bench at every corner and crossed corner (startup); sensor bench at slow
   * - L1
     - C1 and C2 ran side by side through the NPN array and were coupled by 36 fF.
     - medium
     - MID_IADC and IADC run between them in every gap; 4.7 fF remain, with the same load on both.
     - extraction of the drawn core (design notes, Layout)
   * - L2
     - The extracted netlist lists each npn13G2 with nx=1 only, so the kit's default self-heating applies where the schematic turns it off.
     - medium
     - The whole circuit and every bench run on the extracted core as extracted, with self-heating on in the core.
     - every bench on the extracted core; sensor bench at every corner
   * - L3
     - The kit's Magic extraction counts every poly area, gates included, as capacitance to the substrate, so gate capacitance is counted twice (about 122 fF on PG).
     - low
     - Left in: the error lies on the safe side.
     - stability bench on the extracted core
   * - L4
     - An IADC read against R1 with the IP unpowered failed to find an operating point on the extracted core.
     - medium
     - R1's own current through the R1N port (S3).
     - headroom and frontend benches on the extracted core
   * - T1
     - The VBE reading has no wait time. A 1 nF probe held at 0 V charges through the 2 MOhm string when TEST rises, so TVBE still reads 21 mV low 11 ms later at slow (about -4 C at 125 C). It comes within 10 uV after 20 ms to 34 ms.
     - medium
     - The trim procedure waits 50 ms after TEST rises before it reads TVBE.
     - datasheet (trim procedure)
   * - T2
     - Only the meter's resistance was bounded. With the string at its wcs value (2.9 MOhm), 1 nA of tester leakage into TVBE moves the reading by 2.9 mV (-0.6 C at 125 C), and 1 mV between the meter's low side and VSS costs 0.2 C.
     - medium
     - The trim procedure limits the DC current into TVBE to 0.1 nA and senses the meter's low side at the sensor's VSS.
     - datasheet (trim procedure); the model bench reads TVBE through the 10 GOhm meter
   * - T3
     - A die that is 0.5 K off 27 C at the trim reads that error into the VBE shift as well, which takes the error at 125 C from 0.91 C to 1.32 C per kelvin of trim error.
     - low
     - The datasheet states the trim temperature's tolerance with its cost. The temperature rows assume the trim at exactly 27 C.
     - datasheet (trim procedure)
   * - T4
     - The string is not 2 MOhm: with the kit's rhigh head resistance and effective width, 20 segments of 0.5/36 um give 1.75, 2.34 and 2.92 MOhm at bcs, typical and wcs.
     - low
     - The figures in the schematic and the documents are corrected. The stability bench runs on the netlist itself, so its margins stand.
     - stability bench (follower_on, bias_loop_on)
   * - U1
     - No limit on VDD's rise, whose fast return lifts QA over 1.5 V. Reset after 8 cycles. BSL at 150 ns.
     - medium
     - VDD at most 2 V/ms, reset after 1 ms, BSL 58 to 79 ns.
     - supply_return_vce, sensor bench
