* apptj second integrator: the sign of its two paths, gain, offset, settling

.include cells/frontend.spice

* Allow the operating point 500 Newton steps and shunt every node with 100 TOhm:
* at ss with bcs passives and -40 C the Newton iterate otherwise reaches NaN.
.option itl1=500 rshunt=1e14

* supplies, int2 on its own source for its current
vdd vdd 0 {vdd}
vdd_int2 vdd_int2 0 {vdd}

* front end for PG and PC, BS high into VG at 0.6 V
rbs vdd bs 10k
vvg vg 0 0.6
xfe vdd 0 bs vg pg pc nb frontend

* V1 through 10 kOhm: 0.9 V, then 0.1 V up in the middle of PH1 at 13.25 us
vv1 v1_drive 0 pwl(0 0.9 13.25u 0.9 13.27u 1.0)
rv1 v1_drive v1 10k

* Clock phases at 320 kHz through 1 kOhm, apart by 35 ns, and RST for two
* cycles. PH1 starts high so that no plate of Cs floats at the operating point.
vph1 ph1_drive 0 pulse({vdd} 0 1.5425u 5n 5n 1.5925u 3.125u)
rph1 ph1_drive ph1 1k
vph2 ph2_drive 0 pulse(0 {vdd} 1.5825u 5n 5n 1.5125u 3.125u)
rph2 ph2_drive ph2 1k
vrst rst_drive 0 pwl(0 {vdd} 6.25u {vdd} 6.255u 0)
rrst rst_drive rst 1k

* int2, V2 and VR loaded by the comparator's inputs
xint2 vdd_int2 0 pg pc v1 vr v2 ph1 ph2 rst int2
ccomparator_v2 v2 0 20f
ccomparator_vr vr 0 20f

.control
set num_threads=1
save v(v1) v(v2) v(vr) v(xint2.sum) i(vdd_int2)
tran 2n 19u
if vecmax(time) < 18.99u
  echo "error: the transient stopped early"
  print transient_incomplete
end

* amplifier offset in reset, at the end of PH2
meas tran sum_reset find v(xint2.sum) at=6.2u
meas tran vr_reset find v(vr) at=6.2u

* an ordinary transfer with V1 just below VR
meas tran v2_before_plain find v(v2) at=10.93u
meas tran v2_after_plain find v(v2) at=12.46u
meas tran v1_plain find v(v1) at=12.46u
meas tran vr_plain find v(vr) at=12.46u

* the V1 step reaches V2 at once through Cff, then through Cs in PH2
meas tran v2_before_step find v(v2) at=13.2u
meas tran v2_after_step find v(v2) at=14.0u
meas tran v2_early find v(v2) at=15.08u
meas tran v2_middle find v(v2) at=15.33u
meas tran vr_early find v(vr) at=15.08u
meas tran vr_middle find v(vr) at=15.33u
meas tran v2_after_transfer find v(v2) at=15.58u
meas tran v1_step find v(v1) at=15.58u
meas tran vr_step find v(vr) at=15.58u

* supply current over the integrating cycles
meas tran idd avg i(vdd_int2) from=6.25u to=18.75u

* Gains of both paths from V1 to V2; the ratio is positive when a V1 step
* moves V2 the same way through both
let gain_cff = (v2_after_step - v2_before_step)/0.1
let step_transfer = v2_after_transfer - v2_after_step
let gain_transfer = (step_transfer - (v2_after_plain - v2_before_plain))/((v1_step - vr_step) - (v1_plain - vr_plain))
let path_ratio = gain_transfer/gain_cff
let offset_mv = (sum_reset - vr_reset)*1e3

* Settling error left at the end of PH2, extrapolated from three samples
* 0.25 us apart. V2 follows VR's recovery from the switch edges with the
* noise gain 1 + (Cff + Cs)/Cf = 2.5, so that part is taken out first.
let early = (v2_middle - 2.5*vr_middle) - (v2_early - 2.5*vr_early)
let late = (v2_after_transfer - 2.5*vr_step) - (v2_middle - 2.5*vr_middle)
let settle_error_pct = 100*abs(late*late/(early - late))/abs(step_transfer)
let idd_ua = -idd*1e6
print offset_mv idd_ua gain_cff gain_transfer path_ratio settle_error_pct
.endc

.end
