Error and noise model
=====================

The model turns block simulations of one corner into the sensor's temperature error, bitstream range, supply sensitivity and resolution. Its equations are in model/ (Python with numpy), and the model bench (benches/model.py) simulates the blocks and prints the figures that the specification's model rows read. signoff runs the bench once for each corner and each mismatch sample, on the extracted core with bias_amp, startup, dac and int1 from their schematics.

Reading and trim
----------------

The first integrator holds VG at NB, R2 draws ICTAT = VG/R2 out of VG and the DAC adds IADC while BS is high, so the bitstream average is μ = ICTAT/IADC and X = 25·μ is VBE/dVBE to first order. The reading is T = A·α/(α + X) - 273.15, with A = 723.81 K fixed at design (model/reading.py). The trim at 27 C sets α from one reading so that the die reads exactly 27 C, which removes every gain error of X: the NPN area ratio, R2/R1 and the mirror ratio. model/trim.py has two trim modes.

.. list-table::
   :header-rows: 1

   * - Mode
     - Read at 27 C
     - Removes
   * - alpha
     - μ
     - every gain error of X
   * - vbe
     - μ, and VBE at the test port TVBE with the tap on
     - also a PTAT shift s of VBE, as the constant s·X(27 C)/VBE(27 C) taken from X before α is set, with s = VBE(27 C) - 0.6285957 V, the typical corner's reading at the port

The design uses the vbe trim, and temp_error_c is its figure. The alpha trim alone cannot remove the PTAT shift of VBE between crossed resistor and HBT corners, which leaves about 3.2 C (see the design notes, Model). The vbe trim reads VBE through vbe_tap, a switch and a 2.3 MOhm string of rhigh from NB to the sensor's port TVBE, with a 10 GOhm meter. The sweep deck holds the tap off with its port on the meter, and then solves one operating point at 27 C with the tap on, which gives how far the port reads below NB (0.11 mV to 0.19 mV). vbe_tap is a schematic cell and is not drawn.

Bench
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulates
     - The model takes
   * - sweep_SUPPLY_down.sp, one at vdd_min and one at vdd_max
     - core, bias_amp, startup, dac, int1 and vbe_tap (off, its port on a 10 GOhm meter) from 125 C to -40 C in steps of 4.125 C, BS high. int1 holds VG, closed at DC by a noiseless 200 kΩ bench resistor from V1 to VG. A sweep that stops or fails the checks below runs again from -40 C up (sweep_SUPPLY_up.sp).
     - VBE at NB, dVBE across R1, R1's own current, IADC into VG, R2's current at int1's VG port, and int1's offset VG - NB
   * - tap_down.sp (or tap_up.sp)
     - the same at the corner's own supply with the tap on, from 125 C (or -40 C) to 27 C
     - how far the port reads below NB at 27 C
   * - units_RES_HBT.sp, nine of them
     - one R1 segment at this run's dVBE/4, one QB unit at half and one QA unit at a fourteenth of its current, under the kit's sections res_RES and hbt_HBT without mismatch
     - the VBE shift of each pairing against the corner's own pairing, and β of the QA and QB units
   * - noise.sp, nominal runs only
     - .noise at 27 C with a test current into VG: each device's part from 0.25 Hz to 25 Hz, then the spectrum with BS high and with BS low
     - the current noise at the summing node

Each pairing moves X by its VBE shift over dVBE, because R2/R1 cancels. The error figures take the worst over the nine pairings, both supplies and the whole temperature range, after the trim at the corner's own supply. The uncompensated error takes the mirror's half of the base currents, from the units' β, out of IADC and trims the same way. The bench stops with an error when a simulation fails, a table is missing or garbled, the core carries no current, int1 lets VG leave NB by more than 20 mV, or int1's offset bends by more than 0.1 mV between grid points.

Resolution is an estimate from .noise, because ngspice has no periodic noise analysis. The noise of μ is the current noise at VG over IADC. The part that BS high adds to the spectrum counts μ times, because IADC reaches VG only in that share of the cycles. A sequence of 1,280,000 cycles from a fixed seed, shaped to that spectrum from 0.25 Hz up, runs through the modulator model and the sinc² decimator. The figure is the σ of the 100 conversions of 40 ms, in mK through the reading's slope at 27 C. The quantisation noise alone is the same run without the circuit noise.

You run the bench at one corner with::

   signoff sim signoff/apptj.toml model --corner typical --samples 0 --out build/work/model -j 1

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - temp_error_c
     - worst error of the design's trim (vbe) over pairings, supplies and temperature, in C
   * - temp_error_alpha_c, temp_error_vbe_c
     - the same for each trim mode
   * - temp_error_uncompensated_c
     - the same with the β compensation taken out
   * - mu_min, mu_max
     - bitstream average over pairings, supplies and temperature
   * - supply_sensitivity_c_per_v
     - worst change of the trimmed reading from vdd_min to vdd_max over temperature and pairings, in C/V
   * - resolution_mk, sigma_mu, sigma_mu_quantisation
     - σ of 100 conversions in mK and in μ, and in μ from quantisation alone (nominal runs)
   * - vbe_27_v, dvbe_27_mv, int1_offset_27_mv, mu_27
     - operating point at 27 C at the corner's supply
   * - iadc_error_125_pct, beta_a_27, beta_b_27, beta_residual_125_pct
     - IADC against R1's current at 125 C (β residual, leakage and mirror together), the units' β, and the β residual of the 2:1 mirror from them
   * - vbe_shift_max_mv, model_cpu_s
     - largest VBE shift of a pairing, and the run's CPU seconds

Results
-------

The figures below come from `signoff sim signoff/apptj.toml model --corner typical,slow,fast --samples 40 -j 6 --out build/datasheet` on the extracted core, the run behind the datasheet's curves. The sample column gives the range over the 40 samples of all three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - 120 samples
     - Row
   * - temp_error_c (vbe trim)
     - 0.067 C
     - 0.065 C
     - 0.072 C
     - 0.043 C to 0.574 C
     - ≤ 2.0 C, stretch ≤ 0.5 C
   * - temp_error_alpha_c
     - 3.150 C
     - 3.127 C
     - 3.170 C
     - 2.84 C to 3.91 C
     -
   * - temp_error_uncompensated_c
     - 0.205 C
     - 0.311 C
     - 0.148 C
     - 0.075 C to 0.719 C
     -
   * - mu_min
     - 0.2738
     - 0.2738
     - 0.2738
     - 0.2673 lowest
     - ≥ 0.2
   * - mu_max
     - 0.7405
     - 0.7406
     - 0.7405
     - 0.7998 highest
     - ≤ 0.85
   * - supply_sensitivity_c_per_v
     - 0.00045
     - 0.00092
     - 0.00019
     - 0.0060 highest
     - ≤ 0.2
   * - resolution_mk
     - 30.9 mK
     - 39.5 mK
     - 23.2 mK
     - not run in samples
     - ≤ 10 mK at typical
   * - sigma_mu
     - 8.6e-5
     - 1.1e-4
     - 6.4e-5
     -
     -
   * - sigma_mu_quantisation
     - 1.8e-8
     - 1.8e-8
     - 1.8e-8
     -
     -

The temperature error meets 2.0 C with the vbe trim and misses it with the alpha trim alone. The 0.5 C stretch row is missed in 3 of the 120 samples (sample 35 at every corner). The resolution misses 10 mK at every corner, because of int1's flicker noise (see the design notes, Model). One sweep of the 246 needed the retry from -40 C up (slow sample 12 at 1.8 V). A nominal run took 20 s to 24 s of CPU and a mismatch sample 7 s to 13 s; the 123 runs took 4.5 minutes of wall time with six at once.

Limits
------

- The bench reads μ as ICTAT over the current into VG with BS held high. A current into VG that does not switch with BS (switch leakage, or the trickle of the planted fault) is counted in IADC, where the modulator would subtract it from ICTAT, so the bench shows about μ times its true effect.
- The VBE shift of each pairing comes from a unit at nominal size under that pairing's kit sections, and the port's reading holds only the meter's 10 GOhm. Tester leakage into TVBE, a ground offset at the meter and a trim temperature off 27 C are not in the model; the datasheet bounds them.
- The noise estimate holds BS at one level in each .noise run, and has no noise of int2, the comparator or the clocks.
- The trim reads X at 27 C from the cubic through the four nearest grid points, which errs by less than 1 mK on these curves.
