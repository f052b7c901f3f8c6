# apptj

apptj is a die-temperature sensor IP for power-management chips on IHP SG13G2. An npn13G2 front end makes a PTAT current, IPTAT = dVBE/R1, with β compensation through a 2:1 base-current mirror. A second-order continuous-time delta-sigma modulator balances it against ICTAT = VBE/R2 with R2 = 25·R1, so the bitstream average is μ = VBE/(25·dVBE). The analog part runs from 1.8 V to 2.2 V with hv devices only. The bitstream leaves on the 1.2 V core supply for a sinc² decimator (rtl/decimator.sv), which gives one 26-bit word for each conversion of 40 ms. One trim at 27 C reads the bitstream and, through a test switch to the port TVBE, VBE itself, and an error model in Python turns the reading into temperature.

```
 VDD ─┬──────────────────────────────────────────────┐
      │ core: QA 14 units + R1, QB 2 units,          │
      │ cascoded PMOS sources, PC bias,              │
      │ base follower, 2:1 β mirror                  │
      └──┬───────────┬───────────┬───────────────────┘
         PG          NB (VBE)    IADC
   bias_amp ◄─ C1, C2            │
   startup ──► PG               dac ── dumper (unit NPN)
                     │           │ BS
                     └──► int1 (VG held at VBE, R2 = 25·R1, Cint1 10 pF) ── V1
                          int2 (inverting SC integrator, Cs, Cf, Cff, VR) ── V2
                          comparator (StrongARM, SR latch, flip-flop on RETIME) ── BS
                          clockgen (PH1, PH2, STROBE, RETIME)
                          vbe_tap: NB ── 2.3 MOhm ── switch (TEST) ── TVBE
 VDDD ── level_shift: CLKL, RSTL up to VDD, BS down to BSL on VDDD ── decimator (sinc², data[25:0], valid)
```

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of this landing: `signoff run signoff/apptj.toml` and `signoff run signoff/core.toml`. Every bench simulates the core from its extracted layout (Magic extraction of layout/core.tcl, wiring capacitance included) and the other cells from their xschem schematics with estimated wire loads. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.8 V, -40 C, wcs resistors, capacitors and HBTs) and fast (ff, 2.2 V, 125 C, bcs). Rows that are not met stand in signoff/pending with their reason.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| frontend_ratio, \|IADC·R1/dVBE - 1\| at -40, 27, 125 C, worse DAC state | ≤ 0.2 % | 0.019, 0.020, 0.023 % | 0.027, 0.029, 0.032 % | 0.014, 0.014, 0.018 % | extracted core, frontend bench (also frontend_ratio_extracted in core.toml) |
| yield_headroom, least VDS - VDSsat of every source and cascode, 40 samples | ≥ 50 mV | | 66.3 mV | | extracted core, headroom bench |
| yield_iadc, 40 samples | ≤ 1 % | | 0.921 % | | extracted core, headroom bench |
| int1's offset VG - NB, 40 samples (printed for the model) | | | σ 0.93 mV, -1.59 to +2.63 mV | | extracted core, headroom bench |
| headroom_fast, at 1.8 V and 2.2 V | ≥ 50 mV | | | 109.9 mV, 109.9 mV | extracted core, headroom bench |
| bias_loop_stability, the least of the bias loop (opened at the amplifier's output) with the test tap off and on and the follower loop | ≥ 45 deg | 79.8 deg | 81.1 deg | 77.7 deg | extracted core, stability bench |
| follower_loop_stability (opened at FG), the worse of the test tap off and on (TVBE on 100 pF and 10 GOhm) | ≥ 45 deg | 79.8 deg (91.4 off) | 81.1 deg (92.6 off) | 78.4 deg (90.9 off) | extracted core, stability bench |
| bias_loop_step, overshoot of C1 after a 1 mV offset step | ≤ 5 % | 0.53 % | 0.25 % | 1.66 % | extracted core, stability bench |
| integrator_stability | ≥ 45 deg | 80.3 deg | 85.8 deg | 69.4 deg | extracted core, stability bench |
| second_integrator_stability | ≥ 45 deg | 73.4 deg | 78.1 deg | 70.2 deg | extracted core, stability bench |
| second_integrator_paths | ≥ 0 | 0.501 | 0.490 | 0.499 | extracted core, int2 bench |
| startup, worst IPTAT error after a 1 ms ramp and a held-off core | ≤ 1 % | 2e-14 % | 1.0e-4 % | 1.4e-5 % | extracted core, startup bench |
| startup_vce | ≤ 1.5 V | 1.11 V | 1.36 V | 0.91 V | extracted core, startup bench |
| supply_return_vce, VDD down to 1.2 V for 100 µs and back at 2 V/ms (ss, wcs, -40 C, 2.2 V) | ≤ 1.5 V | | 1.36 V (QB, with QA at 1.33 V) | | extracted core, startup bench |
| comparator_decisions over 300 cycles | 0 | 0 | 0 | 0 | schematic, clocking bench |
| phase_nonoverlap | ≥ 1 ns | 2.33 ns | 2.45 ns | 1.76 ns | schematic, clocking bench |
| clock_rail_excursion | ≤ 300 mV | 157 mV | 141 mV | 197 mV | schematic, clocking bench |
| sensor_agreement_typical, 256-cycle μ of the transistors against the model | ≤ 0.01 | μ = 0.48047, model 0.48047 | | | extracted core, sensor bench (whole circuit, 8 reset and 256 counted cycles) |
| sensor_agreement | ≤ 0.02 | error 0 | μ = 0.71875, model 0.71875 | μ = 0.27734, model 0.27734 | extracted core, sensor bench |
| sensor_agreement_fast_low_supply (ff, 1.8 V, 125 C) | ≤ 0.02 | | | μ = 0.27734, model 0.27734 | extracted core, sensor bench |
| supply_current at 1.8 V | ≤ 10 µA | 7.03 µA | | | extracted core, sensor bench |
| npn_vce while converting | ≤ 1.5 V | 1.21 V | 1.37 V | 1.27 V (1.11 V at 1.8 V) | extracted core, sensor bench |
| BSL after the rising CLKL edge (printed, not a row) | | 63 to 65 ns | 64 to 79 ns | 58 to 60 ns (73 to 75 ns at 1.8 V) | extracted core, sensor bench |
| V1 over the counted window (least, greatest) | | 0.54, 1.13 V | 0.68, 1.00 V | 0.23, 1.43 V (0.22, 1.42 V at 1.8 V) | extracted core, sensor bench |
| temperature_error, worst from -40 to 125 C after the trim at 27 C (μ and VBE read at TVBE), over every pairing of rhigh and HBT corners, both supplies and 40 samples | ≤ 2.0 C | 0.067 C (samples 0.548 C) | 0.065 C (samples 0.574 C) | 0.072 C (samples 0.510 C) | model on the extracted core, model bench |
| temperature_error_stretch (stretch row, gates nothing) | ≤ 0.5 C | missed by sample 35 | missed by sample 35 | missed by sample 35 | model on the extracted core, model bench; the mirrors' mismatch drifts with temperature |
| error with the α trim alone (printed, not a row) | | 3.15 C | 3.13 C | 3.17 C | model on the extracted core, model bench: the VBE read removes the crossed pairings' PTAT shift of VBE |
| error without β compensation (printed, not a row) | | 0.20 C | 0.31 C | 0.15 C | model on the extracted core, model bench |
| bitstream_range_low, bitstream_range_high (every pairing, 40 samples) | ≥ 0.2, ≤ 0.85 | 0.2673, 0.7996 | 0.2673, 0.7995 | 0.2674, 0.7998 | model on the extracted core, model bench |
| resolution, σ of 100 conversions of 40 ms, estimate from .noise | ≤ 10 mK | 30.9 mK, not met | | | model on the extracted core, model bench (pending, with three attempts in the design notes) |
| supply_sensitivity, 1.8 V to 2.2 V | ≤ 0.2 C/V | 0.0005 C/V | 0.0009 C/V | 0.0002 C/V | model on the extracted core, model bench |
| decimator_bench, decimator_reset | 0, 0 | 0 failures, 0 unknown outputs | | | decimator RTL in Icarus, decimator bench |
| decimator_routing, decimator_setup, decimator_hold (slow and fast corners, 5 % derate) | 0, ≥ 0 ns, ≥ 0 ns | 0 violations, 2124 ns, 0.118 ns | | | routed decimator with its extracted wiring, stock OpenROAD flow, flow bench |

The drawn core (`signoff run signoff/core.toml`, same CI run): DRC with the kit's KLayout deck finds no violation, LVS matches 64 devices and 11 ports, the area is 8008 µm² (104.8 µm x 76.4 µm) with 494 fF of extracted wiring, and the planted layout fault (a missing via on a QB emitter) is caught by LVS. The planted faults of apptj.toml are caught, each at all three corners: the bias amplifier's nulling resistor shorted by the stability bench (the bias loop's margin falls to 4.7 to 16.1 degrees), the dumper's trickle drawn from VG instead of DUMP by the model bench (supply sensitivity 0.21 to 0.51 C/V), and the decimator's accumulators one bit short by the decimator bench (3 wrong words).

![core layout](doc/core_layout.png)

At typical the bench measured ICTAT/IADC = 0.4884 from the front end's operating point and a release state of x1 = -1.85 DAC steps with BS = 1. The model, started from that state with the measured DAC delay (55 ns) and PH2-to-strobe gap (2.6 ns), predicts the same 123 ones in 256 cycles as the transistors. The untrimmed reading of that window, with the fixed linearisation alone, is 29.9 C at 27 C. The one-point trim of the error model (doc/model.rst) takes such offsets out, and the model bench gives the temperature rows after it.

Run time, from the same CI run on a machine with eight cores: `make test` took 3082 s (51.4 minutes) of wall time, against 30 minutes planned (2241 s in the CI run before the supply-dip case and the BSL timing, whose sensor transients took 1517 s to 1807 s of CPU against 2072 s to 2374 s in this run). The model bench's 126 runs (3 nominal, 120 samples, 3 for the planted fault) took 31 minutes of CPU, and the flow 15 minutes of wall time on two threads. The whole-circuit transient (a 1000 us power-up, 8 reset and 256 counted cycles, run as restartable stretches) took this much CPU on one thread at each corner, with the number of stretches that ngspice gave up and that were rerun with first-order Gear:

| corner | CPU time | reruns |
|---|---|---|
| typical | 2072 s (34.5 min) | 0 |
| slow | 2203 s (36.7 min) | 0 |
| fast | 2374 s (39.6 min) | 8 |
| ff, 1.8 V, 125 C | 2245 s (37.4 min) | 7 |

These miss the target of 10 minutes a corner. Sign-off ran the four corners at once beside the other benches, which inflates CPU time: with one other run beside it, the same transient took 1144 s at typical and 1346 s at ff, 1.8 V (runs of `signoff sim signoff/apptj.toml sensor` on the extracted core, before the start-up fix, which changes only the power-up).

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout and Netgen, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list (signoff/pending), which CI prints.

```
make test          # netlists, the core layout, unit tests, then signoff run on every configuration in signoff/
make sensor        # the whole circuit at the typical corner: prints mu, the model's mu and the reading
make layout        # draws the core in Magic into build/gds/core.gds
make crossed       # every block bench once at the crossed corners of corners/crossed.toml, outside CI
make decimator     # the decimator's self-checking bench and reset test in Icarus
make flow          # the stock OpenROAD flow on the decimator at the slow and fast corners
make bitstreams    # writes the decimator bench's bitstreams into tests/cases from the modulator model
make datasheet     # the model bench with 40 samples at every corner, then the datasheet's curves in doc/
```

`make sensor CORNER=slow` runs another corner. `make netlist` only writes the xschem netlists into build/netlist. .ci/run installs what it needs and runs `make test`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.8 V to 2.2 V, rising at most 2 V/ms | analog supply |
| VDDD | supply | 1.08 V to 1.32 V | core supply of the level shifters |
| VSS | supply | 0 V | ground |
| CLKL | input | VDDD | 320 kHz conversion clock, 50 % duty |
| RSTL | input | VDDD | reset, active high: shorts both integrators |
| BSL | output | VDDD | bitstream, μ = VBE/(25·dVBE) |
| TEST | input | VDD | high connects NB to TVBE for the trim; tie low in use |
| TVBE | analog output | VBE | VBE at NB through 2.3 MOhm, for the trim at 27 C; ground it or leave it open in use |

The decimator (rtl/decimator.sv, 1.2 V standard cells) takes the bitstream on the same clock:

| port | direction | function |
|---|---|---|
| clk | input | conversion clock, 320 kHz |
| rst_n | input | reset, active low, asserted asynchronously; its release is synchronised |
| bs | input | bitstream (BSL) |
| data[25:0] | output | sinc² word of the last conversion, μ = data/6400² |
| valid | output | high for one clock when a new word is on data |

The first bit counted is the one sampled at the first rising edge after the release, and the word of bits 1 to 12,800 appears after edge 12,802. doc/datasheet.rst gives the trim procedure and the reading.

The core cell has two ports besides those the front end uses: FG, the follower's gate, and R1N, the low end of R1. cells/frontend.spice joins FG to C2 and R1N to VSS; the benches use them to open the follower loop and to read R1's own current. Neither is a port of the IP.

Hold RSTL high for at least 1 ms after both supplies are up, with CLKL running for the last 8 cycles. Release it away from a rising CLKL edge.

## Files

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols, and the SPICE levels above them (frontend.spice, sensor.spice) |
| layout | the core's layout script for Magic (core.tcl), the kit PCells it reads (pcells.py) and the picture script (png.py) |
| benches | ngspice decks and the command benches (sensor.py, clocking.py, stability.py, model.py, decimator.py) that signoff runs, and the decimator's testbench |
| model | the error and noise model in Python: front-end relations, modulator, trim, accuracy, noise and the sinc² reference |
| rtl | the sinc² decimator in SystemVerilog |
| flow | the script that runs the stock OpenROAD flow on the decimator at the slow and fast corners, with its configuration and constraints |
| signoff | the sign-off configurations (apptj.toml, core.toml), the locked limits and the pending list |
| corners | the crossed corners, run outside CI by `make crossed` |
| doc | the datasheet, the error model's description, the design review, the design notes, and the pictures of the core's layout and the routed decimator |
| tests | unit tests of the model and of the benches' measurements, the planted faults, and the decimator's bitstreams with their generator (tests/cases) |
