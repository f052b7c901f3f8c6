* front end start-up from a supply ramp, from a held-off core and after a supply dip

.include cells/frontend.spice

* Use first-order Gear: with the second-order formula the kit's npn13G2 (VBIC)
* stalls the time step while the NPNs sit near zero current.
.option maxord=1

* Ramp the supply over 1 ms; op takes the dc value. At 4 ms drop it to 1.2 V
* for 100 us and raise it again at the datasheet's fastest rise, 2 V/ms. PG
* sits near VSS during the dip, so a faster return lets the sources lift QA's
* collector before the bias loop catches up.
.param vdd_dip = 1.2
.param vdd_rise = 2e3
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd} 4m {vdd} 4.001m {vdd_dip} 4.101m {vdd_dip} {4.101e-3 + (vdd - vdd_dip)/vdd_rise} {vdd})

* Hold BS high, and raise VG with the supply so the bench never feeds the DAC
rbs vdd bs 10k
vvg vg 0 dc 0.6 pwl(0 0 1m 0.6)
xfe vdd 0 bs vg pg pc nb frontend

* Drop the core out from 2.0 ms to 2.5 ms, then let go: a 30 kOhm switch
* onto a rail that lifts PG over 100 us to where a source unit carries 0.03 %
* of its operating current, below the start-up's release level. PG is not
* pulled to VDD: once QA is off, C1 follows PG through Cc and would leave QA
* at up to 1.9 V (slow), a state that the start-up circuit does not let the
* core reach.
vhold hold 0 dc 0 pwl(0 0 2m 0 2.001m 1 2.5m 1 2.501m 0)
vrail rail 0 dc 0 pwl(0 0 1 0)
shold pg rail hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=30k roff=1e13

* a source unit apart from the circuit, for the hold's level
xunit unit_drain unit_gate vdd vdd sg13_hv_pmos w=16u l=25u ng=1 m=1 mm_ok=0
vunit_drain unit_drain 0 0
vunit_gate unit_gate 0 0

.control
set num_threads=1

* Find the reference operating point
op
let e1_dc = v(xfe.xcore.e1)
set e1_ref = $&e1_dc
let pg_dc = v(pg)
set pg_op = $&pg_dc
echo "operating point found"

* Set the hold's rail where the unit carries 0.03 % of its current at PG, or
* at VDD where its leakage stays above that
dc vunit_gate 0 $&v(vdd) 1m
meas dc unit_op find i(vunit_drain) at=$pg_op
let unit_off = 3e-4*unit_op
let pg_held = vecmax(v(unit_gate)*(i(vunit_drain) gt unit_off))
print pg_held
alter @vrail[pwl] = [ 0 $pg_op 2m $pg_op 2.1m $&pg_held ]

save v(xfe.xcore.e1) v(xfe.c1) v(xfe.c2) v(nb) v(xfe.xcore.mid_iadc) v(xfe.xdac.dump)
tran 1u 4.9m
echo "ramp, held-off start and supply dip done"

* Refuse a transient that stopped early (the missing vector voids the run)
if vecmax(time) < 4.899m
  echo "error: the transient stopped early"
  print transient_incomplete
end

* Compare IPTAT after each start with the operating point
let e1_op = $e1_ref
meas tran e1_ramp avg v(xfe.xcore.e1) from=1.9m to=2.0m
meas tran e1_off max v(xfe.xcore.e1) from=2.3m to=2.5m
meas tran e1_held avg v(xfe.xcore.e1) from=3.9m to=4.0m
let ramp_error_pct = 100*abs(e1_ramp/e1_op - 1)
let held_error_pct = 100*abs(e1_held/e1_op - 1)
let off_fraction = e1_off/e1_op
let iptat_error_pct = ramp_error_pct
if held_error_pct > iptat_error_pct
  let iptat_error_pct = held_error_pct
end

* Refuse a hold that did not turn the core off
if off_fraction > 0.01
  echo "error: the core was not held off"
  print core_not_held_off
end

* Find the highest VCE of QA, QB, the leakage replicas and the dumper, over
* both starts and after the supply's return from the dip
let vce_qa = v(xfe.c1) - v(xfe.xcore.e1)
let vce_ql = v(xfe.xcore.mid_iadc) - v(nb)
let vce_npn = vce_qa
let vce_npn = vce_npn + (v(xfe.c2) - vce_npn)*(v(xfe.c2) gt vce_npn)
let vce_npn = vce_npn + (vce_ql - vce_npn)*(vce_ql gt vce_npn)
let vce_npn = vce_npn + (v(xfe.xdac.dump) - vce_npn)*(v(xfe.xdac.dump) gt vce_npn)
meas tran vce_max_v max vce_npn to=4m
meas tran return_vce_v max vce_npn from=4.101m
meas tran return_qa_v max vce_qa from=4.101m

print ramp_error_pct held_error_pct off_fraction
print iptat_error_pct
.endc

.end
