* apptj headroom of every current source and cascode, IADC and int1's offset

* Allow the operating point 500 Newton steps and shunt every node with 100 TOhm:
* with both integrators present, gmin stepping can go singular on the rhigh
* devices' inner nodes.
.option itl1=500 rshunt=1e14

* supplies; BS through 10 kOhm, both integrators in reset, int2 in PH1
vdd vdd 0 {vdd}
vbs bs_drive 0 {vdd}
rbs bs_drive bs 10k
vrst rst 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

* front end as in cells/frontend.spice, VG held at this sample's VBE. IADC is
* the current into VG with BS high, and the current through the ammeter into
* the dumper with BS low.
evg vg 0 nb 0 1
xcore vdd 0 pg pc nb c1 c2 db iadc_core c2 r1n core
viadc iadc_core iadc 0
xamp vdd 0 pg c1 c2 pg bias_amp
xstart vdd 0 pg startup
xdac vdd 0 iadc bs vg dac

* int1 in reset follows NB on its own VG, and int2 takes its V1
xint1 vdd 0 pg pc nb vg1 v1 rst int1
xint2 vdd 0 pg pc v1 vr v2 ph1 ph2 rst int2

* ammeter under R1, whose current is dVBE/R1 of this sample's own segments
vr1 r1n 0 0

* Replica of one device at its terminals' voltages, bulk included, for its
* VDSsat. The replica draws no mismatch of its own (mm_ok=0).
.subckt headroom_p d g s b w=1u l=1u
bd dr 0 v=v(d)
bg gr 0 v=v(g)
bs sr 0 v=v(s)
bb br 0 v=v(b)
xm dr gr sr br sg13_hv_pmos w={w} l={l} ng=1 m=1 mm_ok=0
.ends headroom_p
.subckt headroom_n d g s b w=1u l=1u
bd dr 0 v=v(d)
bg gr 0 v=v(g)
bs sr 0 v=v(s)
bb br 0 v=v(b)
xm dr gr sr br sg13_hv_nmos w={w} l={l} ng=1 m=1 mm_ok=0
.ends headroom_n

* core: sources, cascodes, PC branch source and the beta mirror's output
xh_core_mp_c1 xcore.mid_c1 pg vdd vdd headroom_p w=16u l=25u
xh_core_mp_c2 xcore.mid_c2 pg vdd vdd headroom_p w=16u l=25u
xh_core_mp_iadc xcore.mid_iadc pg vdd vdd headroom_p w=16u l=25u
xh_core_mp_pc xcore.mid_pc pg vdd vdd headroom_p w=8u l=25u
xh_core_mc_c1 c1 pc xcore.mid_c1 vdd headroom_p w=16u l=2u
xh_core_mc_c2 c2 pc xcore.mid_c2 vdd headroom_p w=16u l=2u
xh_core_mc_iadc iadc_core pc xcore.mid_iadc vdd headroom_p w=16u l=2u
xh_core_mb_out iadc_core db vdd vdd headroom_p w=2u l=10u

* bias_amp: reference source, tail and the mirror's output side
xh_amp_mp_ref xamp.ref pg vdd vdd headroom_p w=3u l=25u
xh_amp_mn_tail xamp.tail xamp.ref 0 0 headroom_n w=8u l=4u
xh_amp_mp_load2 pg xamp.mirror vdd vdd headroom_p w=4u l=8u

* int1: tail, fold sources and cascodes, NMOS cascodes and sinks, cascode
* bias source, second-stage load
xh_int1_mt1 xint1.tail pg vdd vdd headroom_p w=16u l=25u
xh_int1_mt2 xint1.tail pg vdd vdd headroom_p w=16u l=25u
xh_int1_mp1 xint1.top_a pg vdd vdd headroom_p w=16u l=25u
xh_int1_mq1 xint1.mirror pc xint1.top_a vdd headroom_p w=16u l=2u
xh_int1_mp2 xint1.top_b pg vdd vdd headroom_p w=16u l=25u
xh_int1_mq2 xint1.stage1 pc xint1.top_b vdd headroom_p w=16u l=2u
xh_int1_mc1 xint1.mirror xint1.cascode xint1.fold_a 0 headroom_n w=16u l=4u
xh_int1_mc2 xint1.stage1 xint1.cascode xint1.fold_b 0 headroom_n w=16u l=4u
xh_int1_mn1 xint1.fold_a xint1.mirror 0 0 headroom_n w=20u l=14u
xh_int1_mn2 xint1.fold_b xint1.mirror 0 0 headroom_n w=20u l=14u
xh_int1_mp3 xint1.top_bias pg vdd vdd headroom_p w=16u l=25u
xh_int1_mq3 xint1.cascode pc xint1.top_bias vdd headroom_p w=16u l=2u
xh_int1_mp4 xint1.top_load1 pg vdd vdd headroom_p w=16u l=25u
xh_int1_mq4 v1 pc xint1.top_load1 vdd headroom_p w=16u l=2u
xh_int1_mp5 xint1.top_load2 pg vdd vdd headroom_p w=16u l=25u
xh_int1_mq5 v1 pc xint1.top_load2 vdd headroom_p w=16u l=2u

* int2: VR source and cascode, tail, the mirror's output side
xh_int2_mrp xint2.ref_top pg vdd vdd headroom_p w=16u l=25u
xh_int2_mrc vr pc xint2.ref_top vdd headroom_p w=16u l=2u
xh_int2_mt xint2.tail xint2.ref_gate 0 0 headroom_n w=4u l=4u
xh_int2_m4 v2 xint2.mirror vdd vdd headroom_p w=4u l=8u

.control
set num_threads=1
set pmos = ( core_mp_c1 core_mp_c2 core_mp_iadc core_mp_pc core_mc_c1 core_mc_c2 core_mc_iadc core_mb_out amp_mp_ref amp_mp_load2 int1_mt1 int1_mt2 int1_mp1 int1_mq1 int1_mp2 int1_mq2 int1_mp3 int1_mq3 int1_mp4 int1_mq4 int1_mp5 int1_mq5 int2_mrp int2_mrc int2_m4 )
set nmos = ( amp_mn_tail int1_mc1 int1_mc2 int1_mn1 int1_mn2 int2_mt )

* Operating point with BS high, IADC into VG
op
if v(xcore.e1) < 0.01
  echo "error: the core carries no current"
  print core_not_running
end
set iadc_vg = $&i(evg)
set dvbe_vg = $&v(xcore.e1)
set ir1_vg = $&i(vr1)
let offset_mv = (v(vg1) - v(nb))*1e3
set int1_offset = $&offset_mv

* VDS - VDSsat of every device, from net voltages and the replica's VDSsat
let least = 1
set least_device = none
foreach device $pmos
  let margin = abs(v(xh_{$device}.dr) - v(xh_{$device}.sr)) - @n.xh_{$device}.xm.nsg13_hv_pmos[vdss]
  let margin_mv = margin*1e3
  echo "m_$device = $&margin_mv"
  if margin < least
    let least = margin
    set least_device = $device
  end
end
foreach device $nmos
  let margin = abs(v(xh_{$device}.dr) - v(xh_{$device}.sr)) - @n.xh_{$device}.xm.nsg13_hv_nmos[vdss]
  let margin_mv = margin*1e3
  echo "m_$device = $&margin_mv"
  if margin < least
    let least = margin
    set least_device = $device
  end
end
set least_high = $&least
echo "least margin with BS high at $least_device"

* The same with BS low, IADC into the dumper
alter vbs dc = 0
op
if v(xcore.e1) < 0.01
  echo "error: the core carries no current"
  print core_not_running
end
set iadc_dump = $&i(viadc)
set dvbe_dump = $&v(xcore.e1)
set ir1_dump = $&i(vr1)
let least = $least_high
foreach device $pmos
  let margin = abs(v(xh_{$device}.dr) - v(xh_{$device}.sr)) - @n.xh_{$device}.xm.nsg13_hv_pmos[vdss]
  if margin < least
    let least = margin
    set least_device = $device
  end
end
foreach device $nmos
  let margin = abs(v(xh_{$device}.dr) - v(xh_{$device}.sr)) - @n.xh_{$device}.xm.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
    set least_device = $device
  end
end
set least_both = $&least
echo "least margin in either state at $least_device"

* IADC against dVBE/R1, R1's own current, in either DAC state
let error_vg = abs($iadc_vg/$ir1_vg - 1)
let error_dump = abs($iadc_dump/$ir1_dump - 1)
let r1 = $dvbe_vg/$ir1_vg
let iadc_error_pct = 100*max(error_vg, error_dump)
let margin_mv = $least_both*1e3
let int1_offset_mv = $int1_offset
let dvbe_mv = $dvbe_vg*1e3
let r1_kohm = r1*1e-3
print dvbe_mv r1_kohm
print margin_mv iadc_error_pct int1_offset_mv
.endc
.end
