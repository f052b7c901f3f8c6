apptj datasheet
===============

apptj is a die-temperature sensor for power-management chips on IHP SG13G2. It reads the junction temperature from -40 C to 125 C to within 2 C after one trim at 27 C, and it gives you a 26-bit word every 40 ms. An npn13G2 front end makes a PTAT current IPTAT = dVBE/R1 and returns the NPNs' base currents through a 2:1 PMOS mirror, which compensates the finite β of the HBTs. A second-order continuous-time delta-sigma modulator balances the DAC current IADC against ICTAT = VBE/R2 with R2 = 25·R1, so the bitstream average is μ = VBE/(25·dVBE). A sinc² decimator on the 1.2 V core supply turns the bitstream into words, and a test switch brings VBE out to a port for the trim.

The analog part runs from 1.8 V to 2.2 V on hv devices only. It has two supplies, and the clock, reset and bitstream cross between them through level shifters.

::

    VDD (1.8 V to 2.2 V)                                  VDDD (1.2 V)
     |                                                     |
     +-- front end: 14:2 npn13G2, R1, β mirror --- IADC    |
     |      |            |                          |      |
     |      NB (VBE)     +-- bias amplifier, start-up      |
     |      |                                       |      |
     |      +-- vbe_tap --- TVBE       DAC, dumper -+      |
     |      |   (TEST)                              |      |
     |      +-- int1 (VG held at VBE, R2) ---- VG --+      |
     |           |                                         |
     |          V1 -- int2 (SC) -- V2 -- comparator -- BS  |
     |                                                 |   |
     +-- clockgen <-- level shifters <-- CLKL, RSTL    +-> BSL --> decimator --> data[25:0], valid

Ports
-----

The sensor's top level has eight ports.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 60

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.8 V to 2.2 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 V to 1.32 V
     - core supply of the level shifters and the decimator
   * - VSS
     - supply
     - 0 V
     - ground, shared by both supplies
   * - CLKL
     - input
     - VDDD
     - conversion clock, 320 kHz, 50 % duty
   * - RSTL
     - input
     - VDDD
     - reset, active high, which shorts both integrators
   * - BSL
     - output
     - VDDD
     - bitstream, one bit each clock cycle
   * - TEST
     - input
     - VDD
     - high connects NB to TVBE for the trim. Hold it low in use.
   * - TVBE
     - analog output
     - VBE, about 0.63 V at 27 C
     - VBE at NB through a 2.3 MΩ string of rhigh (1.75 MΩ to 2.92 MΩ over the resistor corners) while TEST is high. Route it to a probe pad, and ground it or leave it open in use.

The decimator is built from the kit's 1.2 V standard cells on VDDD and is clocked with the sensor.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - conversion clock, the same 320 kHz as CLKL
   * - rst_n
     - input
     - reset, active low. It is asserted asynchronously, and its release is synchronised by two flip-flops.
   * - bs
     - input
     - bitstream, from BSL
   * - data[25:0]
     - output
     - sinc² word of the last conversion, μ = data/6400²
   * - valid
     - output
     - high for one clock cycle when a new word is on data. data holds its word until the next.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - analog supply VDD
     - 1.8 V to 2.2 V
   * - rise of VDD, at power-up, within its range and back from a dip below 1.8 V
     - at most 2 V/ms
   * - core supply VDDD
     - 1.08 V to 1.32 V
   * - junction temperature
     - -40 C to 125 C
   * - clock CLKL and clk
     - 320 kHz, 50 % duty
   * - reset RSTL after both supplies are up
     - at least 1 ms, with CLKL running for the last 8 cycles, released away from a rising CLKL edge
   * - conversion
     - 12,800 clock cycles (40 ms), two sinc stages of 6,400
   * - DC current into TVBE
     - at most 0.1 nA while TEST is high

A faster rise of VDD can take QA's collector-emitter voltage above 1.5 V. PG sits near VSS while VDD is low, so the PMOS sources lift QA's collector before the bias loop recovers.

Conversion
----------

Hold RSTL high for at least 1 ms after both supplies are up, with CLKL running for the last 8 cycles, and release it away from a rising edge of CLKL. The modulator then puts one bit on BSL each cycle, 58 ns to 79 ns after the rising edge of CLKL (sensor bench at its four corners, run CI). The decimator samples bs on each rising edge of clk, and its timing was closed with bs arriving 40 ns to 1000 ns after that edge and rst_n 100 ns to 1000 ns after it.

The first bit that the decimator counts is the one sampled at the first rising edge after rst_n is released. The word of bits 1 to 12,800 appears after edge 12,802, with valid high for that one cycle, and a new word follows every 12,800 cycles. Each word counts the bits of its own conversion only, with the triangular weights of two equal stages, so words do not overlap. Full scale is 6400² = 40,960,000, which fits in 26 bits, and you get the bitstream average of the conversion as

   μ = data / 6400²

Reading the temperature
-----------------------

The bitstream average gives X = 25·μ, which is VBE/dVBE to first order. The trim at 27 C (below) gives you two constants for each die: an offset c and a weight α. The reading in Celsius is

   T = A·α/(α + X') - 273.15, with X' = X - c and A = 723.81 K

α/(α + X') is the PTAT part of the sum, and A is fixed at design. Before the trim c = 0 and α = 8.650, a fit at design to the typical corner, so only trimmed readings meet the temperature rows below.

Trim at 27 C
------------

The trim takes out every gain error of X (the NPN area ratio, R2/R1 and the mirror ratio) through α, and the PTAT shift of VBE between resistor and HBT process corners through c. Without c the worst pairing of corners leaves 3.1 C to 3.2 C at the nominal corners and up to 3.9 C in the mismatch samples (run M, under Performance), so you must read VBE as well as μ. Do the following with the die held at 27 C:

1. With TEST low, convert and read μ. Keep X(27 C) = 25·μ.
2. Set TEST high and wait at least 50 ms, so that the probe's capacitance charges through the 2.3 MΩ string.
3. Read VBE at TVBE with a meter of at least 10 GΩ whose low side is sensed at the sensor's VSS, with no more than 0.1 nA of DC current into TVBE. Keep VBE(27 C) as read.
4. Compute s = VBE(27 C) - 0.6285957 V, the offset c = s·X(27 C)/VBE(27 C), and the weight α = (X(27 C) - c)·300.15 K/(A - 300.15 K), with which the die reads exactly 27 C.
5. Set TEST low again, and store c and α for the die.

0.6285957 V is VBE as the same meter reads it at the typical corner, from a nominal run of the model bench on the extracted core (run M reads the same value). A trim temperature off by 1 K costs about 1.3 C at 125 C, because the error enters both μ and VBE (Design review, finding T3). The rows below assume the trim at exactly 27 C. A word read in step 1 carries the conversion noise of the resolution row below, which the trim keeps as an offset.

Performance
-----------

Each figure below names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - CI
     - the last CI run of `.ci/run` on a clean clone, `signoff run signoff/apptj.toml` and `signoff run signoff/core.toml`, as recorded in the project's overview
   * - M
     - `signoff sim signoff/apptj.toml model --corner typical,slow,fast --samples 40 -j 6 --out build/datasheet` (or `make datasheet`), on this landing's circuit

Every bench simulates the core from its extracted layout (Magic, wiring capacitance included) and the other cells from their xschem schematics with estimated wire loads. The model rows are the error and noise model evaluated on the model bench's simulations of the extracted core with bias_amp, startup, dac, int1 and vbe_tap. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.8 V, -40 C, wcs resistors, capacitors and HBTs) and fast (ff, 2.2 V, 125 C, bcs). The model bench sweeps each corner from -40 C to 125 C at 1.8 V and 2.2 V, and the temperature rows take the worst over all nine pairings of resistor and HBT corners. A row with 40 samples gives the nominal run and then the worst of the 40 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 26 9 15 15 15 20

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source and run
   * - frontend_ratio, \|IADC·R1/dVBE - 1\| at -40, 27 and 125 C, worse DAC state
     - ≤ 0.2 %
     - 0.019, 0.020, 0.023 %
     - 0.027, 0.029, 0.032 %
     - 0.014, 0.014, 0.018 %
     - extracted core, frontend bench, CI
   * - yield_headroom, least VDS - VDSsat of every current source and cascode, 40 samples
     - ≥ 50 mV
     - 
     - 66.3 mV
     - 
     - extracted core, headroom bench, CI
   * - yield_iadc, 40 samples
     - ≤ 1 %
     - 
     - 0.921 %
     - 
     - extracted core, headroom bench, CI
   * - sensor_agreement_typical, 256-cycle μ of the whole circuit against the model
     - ≤ 0.01
     - 0 (μ = 0.48047 in both)
     - 
     - 
     - extracted core, sensor bench, CI
   * - sensor_agreement
     - ≤ 0.02
     - 0
     - 0 (μ = 0.71875)
     - 0 (μ = 0.27734)
     - extracted core, sensor bench, CI
   * - supply_current at 1.8 V
     - ≤ 10 µA
     - 7.03 µA
     - 
     - 
     - extracted core, sensor bench, CI
   * - npn_vce while converting
     - ≤ 1.5 V
     - 1.21 V
     - 1.37 V
     - 1.27 V
     - extracted core, sensor bench, CI
   * - bias_loop_stability, phase margin, the least of the bias loop with the test tap off and on and the follower loop
     - ≥ 45 deg
     - 79.8 deg
     - 81.1 deg
     - 77.7 deg
     - extracted core, stability bench, CI
   * - integrator_stability, phase margin of int1
     - ≥ 45 deg
     - 80.3 deg
     - 85.8 deg
     - 69.4 deg
     - extracted core, stability bench, CI
   * - second_integrator_stability, phase margin of int2
     - ≥ 45 deg
     - 73.4 deg
     - 78.1 deg
     - 70.2 deg
     - extracted core, stability bench, CI
   * - startup, worst IPTAT error after a 1 ms ramp and a held-off core
     - ≤ 1 %
     - 2e-14 %
     - 1.0e-4 %
     - 1.4e-5 %
     - extracted core, startup bench, CI
   * - startup_vce
     - ≤ 1.5 V
     - 1.11 V
     - 1.36 V
     - 0.91 V
     - extracted core, startup bench, CI
   * - temperature_error, worst from -40 C to 125 C after the trim, every pairing, both supplies, 40 samples
     - ≤ 2.0 C
     - 0.067 C, samples 0.548 C
     - 0.065 C, samples 0.574 C
     - 0.072 C, samples 0.510 C
     - model, M
   * - temperature_error_stretch, stretch row
     - ≤ 0.5 C
     - 0.067 C, samples 0.548 C
     - 0.065 C, samples 0.574 C
     - 0.072 C, samples 0.510 C
     - model, M. Not met: sample 35 exceeds 0.5 C at every corner, because of the mirrors' temperature-dependent mismatch. It gates nothing.
   * - bitstream_range_low, lowest μ, 40 samples
     - ≥ 0.2
     - 0.2738, samples 0.2673
     - 0.2738, samples 0.2673
     - 0.2738, samples 0.2674
     - model, M
   * - bitstream_range_high, highest μ, 40 samples
     - ≤ 0.85
     - 0.7405, samples 0.7996
     - 0.7406, samples 0.7995
     - 0.7405, samples 0.7998
     - model, M
   * - resolution, σ of 100 conversions of 40 ms at 27 C, estimated from .noise
     - ≤ 10 mK
     - 30.9 mK
     - (39.5 mK)
     - (23.2 mK)
     - model, M. Not met, best 30.9 mK. The flicker noise of int1's fold sinks and input pair gives 84 % of the noise power, and three larger or degenerated int1 designs, tried on copies, reached 18.1 mK, 13.1 mK (with int1 and bias-loop margins below 45 deg) and 15.5 mK (with headroom_fast missed); see the design notes, Model. The row holds at typical, and the other corners are shown for reference.
   * - supply_sensitivity, change of the trimmed reading from 1.8 V to 2.2 V
     - ≤ 0.2 C/V
     - 0.0005 C/V
     - 0.0009 C/V
     - 0.0002 C/V
     - model, M (samples up to 0.006 C/V, not judged)
   * - decimator_bench, mismatches against the model
     - 0
     - 0
     - 
     - 
     - RTL in Icarus, decimator bench, CI
   * - decimator_reset, unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - RTL in Icarus, decimator bench, CI
   * - decimator_routing, routing and DRC violations
     - 0
     - 0
     - 
     - 
     - routed layout, flow bench, CI
   * - decimator_setup, slow and fast library corners, 5 % derate
     - ≥ 0 ns
     - 2124 ns
     - 
     - 
     - routed layout with extracted wiring, flow bench, CI
   * - decimator_hold, slow and fast library corners, 5 % derate
     - ≥ 0 ns
     - 0.118 ns
     - 
     - 
     - routed layout with extracted wiring, flow bench, CI
   * - frontend_ratio_extracted (core sign-off), as frontend_ratio
     - ≤ 0.2 %
     - 0.019, 0.020, 0.023 %
     - 0.027, 0.029, 0.032 %
     - 0.014, 0.014, 0.018 %
     - extracted core, frontend bench, CI

The project adds rows of its own in the sign-off configuration, all met in run CI.

.. list-table::
   :header-rows: 1
   :widths: 26 9 15 15 15 20

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source and run
   * - follower_loop_stability, opened at the follower's gate, the worse of the test tap off and on (TVBE on 100 pF and 10 GOhm)
     - ≥ 45 deg
     - 79.8 deg
     - 81.1 deg
     - 78.4 deg
     - extracted core, stability bench
   * - bias_loop_step, overshoot of C1 after a 1 mV offset step
     - ≤ 5 %
     - 0.53 %
     - 0.25 %
     - 1.66 %
     - extracted core, stability bench
   * - headroom_fast, at 1.8 V and 2.2 V
     - ≥ 50 mV
     - 
     - 
     - 109.9 mV, 109.9 mV
     - extracted core, headroom bench
   * - second_integrator_paths, int2's two paths in one sign
     - ≥ 0
     - 0.501
     - 0.490
     - 0.499
     - extracted core, int2 bench
   * - supply_return_vce, VDD down to 1.2 V for 100 µs and back at 2 V/ms, at ss, wcs, -40 C and 2.2 V
     - ≤ 1.5 V
     - 
     - 1.36 V (QB, with QA at 1.33 V)
     - 
     - extracted core, startup bench
   * - sensor_agreement_fast_low_supply, ff at 1.8 V and 125 C
     - ≤ 0.02
     - 
     - 
     - 0 (μ = 0.27734)
     - extracted core, sensor bench
   * - npn_vce_fast_low_supply, ff at 1.8 V and 125 C
     - ≤ 1.5 V
     - 
     - 
     - 1.11 V
     - extracted core, sensor bench
   * - comparator_decisions, wrong decisions over 300 cycles
     - 0
     - 0
     - 0
     - 0
     - schematic, clocking bench
   * - phase_nonoverlap, least gap from PH1 to PH2
     - ≥ 1 ns
     - 2.33 ns
     - 2.45 ns
     - 1.76 ns
     - schematic, clocking bench
   * - clock_rail_excursion, worst beyond a net's own rail
     - ≤ 300 mV
     - 157 mV
     - 141 mV
     - 197 mV
     - schematic, clocking bench

Curves
------

Every curve comes from run M, the model on the extracted core, and `python3 doc/plots.py build/datasheet` draws them. Each error curve is taken after the trim above.

.. image:: error_typical.png

.. image:: error_slow.png

.. image:: error_fast.png

These three plots give the error of each of the nine pairings of resistor and HBT corners at the corner's own supply, with the β compensation (left) and with the mirror's half of the base currents taken out of IADC (right). After the trim the pairings lie within 0.025 C of each other. At 125 C the compensation takes the worst error from 0.20 C (typical), 0.31 C (slow) and 0.15 C (fast) down to 0.06 C, 0.05 C and 0.07 C. The dotted lines mark ±0.5 C.

.. image:: mu.png

The bitstream average falls from about 0.73 at -40 C to 0.28 at 125 C. The three corners lie on top of each other, and the band gives the range over every pairing and both supplies (0.274 to 0.741), well inside 0.2 to 0.85 (dotted).

.. image:: samples.png

Each line is one mismatch sample, at the pairing and supply that hold its worst point. The trim pins every sample at 27 C, and the spread that remains grows with the distance from it. The slope comes from the PMOS sources' threshold mismatch, whose current error changes with temperature, so no one-point trim removes it. The title gives how many samples each panel holds.

.. image:: resolution.png

The σ of 100 consecutive conversions at 27 C, from the typical corner's .noise spectra through the modulator model and a sinc² of two equal stages, for conversions of 10, 20, 40 and 80 ms. Flicker noise sets the floor, so longer conversions do not bring it below 10 mK. Each point is a σ of 100 values, which scatters by about 7 %, and the four points show no steady fall with conversion time. Quantisation alone is below 0.1 mK at every length.

Layout
------

The core (the NPN array, the β mirror, the PMOS sources and cascodes, R1 and the follower's capacitor) is drawn in Magic and measures 104.8 µm by 76.4 µm (8008 µm²). It passes the kit's KLayout DRC deck, and LVS matches 64 devices and 11 ports (run CI).

.. image:: core_layout.png
   :width: 600

The decimator is routed by the stock OpenROAD flow on a 217.7 µm by 217.7 µm die with 1289 cells (a run of `signoff sim signoff/apptj.toml flow`, as recorded in the design notes, Decimator).

.. image:: decimator_layout.png
   :width: 360

The other analog cells (bias_amp, startup, dac, int1, int2, comparator, clockgen, level_shift and vbe_tap) are schematics only and have no layout.

Limitations
-----------

- Temperature error, bitstream range, supply sensitivity and resolution are figures of the model. It takes its parameters from DC sweeps and .noise of the front end with int1 holding VG and BS held at one level, not from a transient of the whole circuit over temperature. The whole circuit on transistors agrees with the model in 256-cycle windows at each corner (run CI).
- The model bench's DC sweeps start from a point solved from scratch, which in a few samples of a hundred finds no solution or the zero-current state. A sweep that fails from 125 C down runs again from -40 C up, and both must pass the bench's checks. In run M one sweep of 246 needed that (slow sample 12 at 1.8 V).
- Resolution is an estimate from .noise, because ngspice has no periodic noise analysis. It holds BS at one level in each .noise run and leaves out the noise of int2, the comparator and the clocks. The row is not met.
- The trim's error sources outside the model (current into TVBE, a ground offset at the meter, the probe's settling and a trim temperature off 27 C) are not in the model, and the trim procedure bounds them. The VBE shift of each pairing comes from a unit device at nominal size.
- A return of VDD from a dip is checked in one case, from 1.2 V to 2.2 V at 2 V/ms at ss with wcs passives and -40 C, on the front end without int1, int2 and vbe_tap (startup bench).
- Of the analog cells only the core is drawn. vbe_tap and every other analog cell are schematics with estimated wire loads, and the sensor's top level has no layout.
- The decimator was simulated on bitstreams from the modulator model, not on the whole circuit's BSL. The whole-circuit bench loads BSL with one kit inverter.
- At ff with wcs passives, -40 C and 1.8 V, a crossing that no locked corner reaches, the core's cascodes keep 43.6 mV over VDSsat against 50 mV (make crossed, extracted core, outside CI). The best of three PC diode sizes tried gave 47.4 mV there.
- The stretch row is missed in sample 35 at every corner, 0.51 C to 0.57 C. Dynamic element matching of the mirrors would remove the slope behind it. Chopping of int1 would remove the flicker noise behind the resolution, which leaves an estimated 8.2 mK from the core's PG sources (design notes, Model). Neither is built.
