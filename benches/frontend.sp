* front end IADC against dVBE/R1 in both DAC states

* Schematic netlists of the blocks around the core. Where a configuration
* lists these cells, signoff drops the copies and supplies its own.
.include build/netlist/bias_amp.spice
.include build/netlist/startup.spice
.include build/netlist/dac.spice

* Use first-order Gear: with the second-order formula the kit's npn13G2 (VBIC)
* can stall the time step whenever the NPNs pass near zero current.
.option maxord=1

* supply and BS through 10 kOhm
vdd vdd 0 {vdd}
vbs bs_drive 0 {vdd}
rbs bs_drive bs 10k

* VG, held at this sample's own VBE
evg vg 0 nb 0 1

* front end as in cells/frontend.spice. IADC is the current into VG with BS
* high, and the current through the ammeter into the dumper with BS low.
xcore vdd 0 pg pc nb c1 c2 db iadc_core c2 r1n core
viadc iadc_core iadc 0
xamp vdd 0 pg c1 c2 pg bias_amp
xstart vdd 0 pg startup
xdac vdd 0 iadc bs vg dac

* ammeter under R1, whose current is dVBE/R1 of this sample's own segments
vr1 r1n 0 0

.control
set num_threads=1
save i(evg) i(viadc) i(vr1) v(xcore.e1) i(vdd)

* Settle with BS high, IADC into VG. The run starts from the operating point,
* and the drift check catches a start from the zero-current state.
echo "settling the front end, BS high"
tran 1u 600u
if vecmax(time) < 599u
  echo "error: the transient stopped early"
  print transient_incomplete
end
meas tran iadc_high avg i(evg) from=500u to=600u
meas tran iadc_high_early avg i(evg) from=300u to=400u
meas tran dvbe_high avg v(xcore.e1) from=500u to=600u
meas tran ir1_high avg i(vr1) from=500u to=600u
meas tran idd avg i(vdd) from=500u to=600u
set iadc_vg = $&iadc_high
set iadc_vg_early = $&iadc_high_early
set dvbe_vg = $&dvbe_high
set ir1_vg = $&ir1_high
set idd = $&idd

* Settle again with BS low, IADC into the dumper
echo "settling the front end, BS low"
alter vbs dc = 0
tran 1u 600u
if vecmax(time) < 599u
  echo "error: the transient stopped early"
  print transient_incomplete
end
meas tran iadc_low avg i(viadc) from=500u to=600u
meas tran iadc_low_early avg i(viadc) from=300u to=400u
meas tran dvbe_low avg v(xcore.e1) from=500u to=600u
meas tran ir1_low avg i(vr1) from=500u to=600u
set iadc_dump = $&iadc_low
set iadc_dump_early = $&iadc_low_early
set dvbe_dump = $&dvbe_low
set ir1_dump = $&ir1_low

* Refuse a zero-current state, and a front end that is still moving
let dvbe_mv = $dvbe_vg*1e3
if dvbe_mv < 10
  echo "error: the core carries no current"
  print core_not_running
end
let drift_pct = 100*max(abs($iadc_vg_early/$iadc_vg - 1), abs($iadc_dump_early/$iadc_dump - 1))
if drift_pct > 0.01
  echo "error: the front end has not settled"
  print front_end_not_settled
end

* Ratio of IADC to R1's own current, dVBE/R1, in each DAC state, and the worse
let ratio_vg_pct = 100*abs($iadc_vg/$ir1_vg - 1)
let ratio_dump_pct = 100*abs($iadc_dump/$ir1_dump - 1)
let r1 = $dvbe_vg/$ir1_vg
let ratio_error_pct = max(ratio_vg_pct, ratio_dump_pct)
let iadc_ua = $iadc_vg*1e6
let r1_kohm = r1*1e-3
let idd_ua = -$idd*1e6
print dvbe_mv iadc_ua r1_kohm idd_ua drift_pct
print ratio_vg_pct ratio_dump_pct ratio_error_pct
.endc

.end
