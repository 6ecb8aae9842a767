* trim_bias_start: trim_bias enabled twice from zero current, loaded by 15 unit sinks

* TIMING
* Each enable follows 20 us with the cell disabled and its nodes discharged. Each
* enabled window is 60 us, against at most 44 us to settle at the cell's floor.
.param t_en1=20u t_dis=80u t_en2=100u t_end=160u edge=20n
.csparam t_en1={t_en1}
.csparam t_dis={t_dis}
.csparam t_en2={t_en2}
.csparam t_end={t_end}

* ONE VOUT LEVEL
* Each sink draws from VOUT - 50 mV through its own 4 x 165 um string, as a trim leg
* does through the comparator's source string, so that the step is read across a
* resistor of the same corner as the cell's own.
.subckt trim_load top vbt vss d
XR1 top n1 vss sky130_fd_pr__res_high_po W=0.35 L=165 mult=1 m=1
XR2 n1 n2 vss sky130_fd_pr__res_high_po W=0.35 L=165 mult=1 m=1
XR3 n2 n3 vss sky130_fd_pr__res_high_po W=0.35 L=165 mult=1 m=1
XR4 n3 d vss sky130_fd_pr__res_high_po W=0.35 L=165 mult=1 m=1
XMU d vbt vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends trim_load

* step is the mean drop of the 15 strings, stepmin and stepmax the extremes
.subckt trim_level vout top edge step stepmin stepmax vbt vss
ben en vss v = v(vout)*v(edge)
benb en_b vss v = v(vout)*(1 - v(edge))
cen en vss 5f
cenb en_b vss 5f
xcell vout en en_b vbt vss trim_bias
x1 top vbt vss d1 trim_load
x2 top vbt vss d2 trim_load
x3 top vbt vss d3 trim_load
x4 top vbt vss d4 trim_load
x5 top vbt vss d5 trim_load
x6 top vbt vss d6 trim_load
x7 top vbt vss d7 trim_load
x8 top vbt vss d8 trim_load
x9 top vbt vss d9 trim_load
x10 top vbt vss d10 trim_load
x11 top vbt vss d11 trim_load
x12 top vbt vss d12 trim_load
x13 top vbt vss d13 trim_load
x14 top vbt vss d14 trim_load
x15 top vbt vss d15 trim_load
bstep step vss v = v(top) - (v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15))/15
bmin stepmin vss v = v(top) - max(max(max(max(v(d1),v(d2)),max(v(d3),v(d4))),max(max(v(d5),v(d6)),max(v(d7),v(d8)))),max(max(max(v(d9),v(d10)),max(v(d11),v(d12))),max(max(v(d13),v(d14)),v(d15))))
bmax stepmax vss v = v(top) - min(min(min(min(v(d1),v(d2)),min(v(d3),v(d4))),min(min(v(d5),v(d6)),min(v(d7),v(d8)))),min(min(min(v(d9),v(d10)),min(v(d11),v(d12))),min(min(v(d13),v(d14)),v(d15))))
.ends trim_level

* LEVELS
* cmp is the comparator's floor on its schematic (comparator_supply), lo the cell's own
* floor, mid the corner's vdd and hi the top of the detector's range. Both floors
* follow the corner by its temperature: 0 C is ss, 27 C tt and 70 C ff in every
* configuration that runs this deck.
bref_cmp ref_cmp 0 v = temper < 13.5 ? 0.67 : (temper < 48.5 ? 0.63 : 0.58)
bref_lo ref_lo 0 v = temper < 13.5 ? 0.70 : (temper < 48.5 ? 0.60 : 0.55)
vref_mid ref_mid 0 {vdd}
vref_hi ref_hi 0 1.5
vedge edge 0 pwl(0 0 {t_en1} 0 {t_en1+edge} 1 {t_dis} 1 {t_dis+edge} 0 {t_en2} 0 {t_en2+edge} 1)

vsup_cmp ref_cmp vout_cmp 0
btop_cmp top_cmp 0 v = v(ref_cmp) - 0.05
vtop_cmp top_cmp topm_cmp 0
xcmp vout_cmp topm_cmp edge step_cmp stepmin_cmp stepmax_cmp vbt_cmp 0 trim_level

vsup_lo ref_lo vout_lo 0
btop_lo top_lo 0 v = v(ref_lo) - 0.05
vtop_lo top_lo topm_lo 0
xlo vout_lo topm_lo edge step_lo stepmin_lo stepmax_lo vbt_lo 0 trim_level

vsup_mid ref_mid vout_mid 0
btop_mid top_mid 0 v = v(ref_mid) - 0.05
vtop_mid top_mid topm_mid 0
xmid vout_mid topm_mid edge step_mid stepmin_mid stepmax_mid vbt_mid 0 trim_level

vsup_hi ref_hi vout_hi 0
btop_hi top_hi 0 v = v(ref_hi) - 0.05
vtop_hi top_hi topm_hi 0
xhi vout_hi topm_hi edge step_hi stepmin_hi stepmax_hi vbt_hi 0 trim_level

.save v(ref_cmp) v(ref_lo) v(ref_mid) v(ref_hi) v(step_cmp) v(step_lo) v(step_mid) v(step_hi)
+ v(stepmin_cmp) v(stepmin_lo) v(stepmin_mid) v(stepmin_hi)
+ v(stepmax_cmp) v(stepmax_lo) v(stepmax_mid) v(stepmax_hi)
+ v(vbt_mid) v(xmid.xcell.kick) v(xmid.xcell.pg)
+ i(vsup_cmp) i(vsup_lo) i(vsup_mid) i(vsup_hi)
+ i(vtop_cmp) i(vtop_lo) i(vtop_mid) i(vtop_hi)
.tran 10n {t_end} 0 20n

.control
run

* SETTLING
* The step of each enable is its mean over the last 2 us of that window, and the
* start time is when the step last entered the 5% band around it. A step under
* 1 mV counts as a cell that did not start.
let starts = 0
let start_us = 0
let step_min_mv = 1e3
let step_max_mv = 0
let sink_min_mv = 1e3
let sink_max_mv = 0
let idd_max_na = 0
let idd_off_max_na = 0
let t_end1 = t_dis - 2u
let t_end2 = t_end - 2u
let t_off1 = t_en1 - 2u
let t_off2 = t_en2 - 2u
foreach lev cmp lo mid hi
  * a failed meas keeps the value it had, so each starts from a mark
  let m_first_$lev = -1e9
  let m_second_$lev = -1e9
  let m_low_$lev = -1e9
  let m_high_$lev = -1e9
  let m_vout_$lev = -1e9
  let m_supply_$lev = -1e9
  let m_off1_$lev = -1e9
  let m_off2_$lev = -1e9
  let m_top_$lev = -1e9
  meas tran m_first_$lev avg v(step_$lev) from=$&t_end1 to=$&t_dis
  meas tran m_second_$lev avg v(step_$lev) from=$&t_end2 to=$&t_end
  meas tran m_low_$lev avg v(stepmin_$lev) from=$&t_end2 to=$&t_end
  meas tran m_high_$lev avg v(stepmax_$lev) from=$&t_end2 to=$&t_end
  meas tran m_vout_$lev avg v(ref_$lev) from=$&t_end2 to=$&t_end
  meas tran m_supply_$lev avg i(vsup_$lev) from=$&t_end1 to=$&t_dis
  meas tran m_off1_$lev avg i(vsup_$lev) from=$&t_off1 to=$&t_en1
  meas tran m_off2_$lev avg i(vsup_$lev) from=$&t_off2 to=$&t_en2
  meas tran m_top_$lev avg i(vtop_$lev) from=$&t_end2 to=$&t_end
  let missing = (m_first_$lev eq -1e9) + (m_second_$lev eq -1e9) + (m_low_$lev eq -1e9)
  let missing = missing + (m_high_$lev eq -1e9) + (m_vout_$lev eq -1e9) + (m_supply_$lev eq -1e9)
  let missing = missing + (m_off1_$lev eq -1e9) + (m_off2_$lev eq -1e9) + (m_top_$lev eq -1e9)
  if missing gt 0
    echo "trim_bias_start: a measure failed at level $lev"
    quit 1
  end

  let window1 = (time gt t_en1) * (time lt t_dis)
  let window2 = (time gt t_en2) * (time lt t_end)
  let out1 = window1 * (abs(v(step_$lev) - m_first_$lev) gt 0.05*m_first_$lev)
  let out2 = window2 * (abs(v(step_$lev) - m_second_$lev) gt 0.05*m_second_$lev)
  let first_us_$lev = (vecmax(time*out1) - t_en1)*1e6
  let second_us_$lev = (vecmax(time*out2) - t_en2)*1e6
  let started_$lev = (m_first_$lev gt 1m) + (m_second_$lev gt 1m)
  let mean_mv_$lev = m_second_$lev*1e3
  let first_mv_$lev = m_first_$lev*1e3
  let low_mv_$lev = m_low_$lev*1e3
  let high_mv_$lev = m_high_$lev*1e3
  let unit_$lev = m_top_$lev/15*1e9
  let idd_$lev = m_supply_$lev*1e9
  let off_$lev = (m_off1_$lev + m_off2_$lev + abs(m_off1_$lev - m_off2_$lev))/2*1e9

  * echo expands one vector name only, so each figure goes through value
  let value = m_vout_$lev
  echo "vout_v_$lev = $&value"
  let value = started_$lev
  echo "started_$lev = $&value"
  let value = unit_$lev
  echo "unit_na_$lev = $&value"
  let value = mean_mv_$lev
  echo "step_mv_$lev = $&value"
  let value = first_mv_$lev
  echo "step_first_mv_$lev = $&value"
  let value = low_mv_$lev
  echo "step_lo_mv_$lev = $&value"
  let value = high_mv_$lev
  echo "step_hi_mv_$lev = $&value"
  let value = first_us_$lev
  echo "t95_first_us_$lev = $&value"
  let value = second_us_$lev
  echo "t95_second_us_$lev = $&value"
  let value = idd_$lev
  echo "idd_na_$lev = $&value"
  let value = off_$lev
  echo "idd_off_na_$lev = $&value"
end

* GATED LEVELS
* cmp is printed only. At lo, mid and hi both enables must start. The step rows read
* the extremes of the mean step over the three levels and both enables, and the sink
* rows those of single sinks, which add the sinks' own mismatch. ngspice's max and min
* compare two vectors point by point, so the running extremes are written out.
foreach lev lo mid hi
  let starts = starts + started_$lev
  let value = first_us_$lev
  let start_us = start_us + (value - start_us)*(value gt start_us)
  let value = second_us_$lev
  let start_us = start_us + (value - start_us)*(value gt start_us)
  let value = mean_mv_$lev
  let step_min_mv = step_min_mv + (value - step_min_mv)*(value lt step_min_mv)
  let step_max_mv = step_max_mv + (value - step_max_mv)*(value gt step_max_mv)
  let value = first_mv_$lev
  let step_min_mv = step_min_mv + (value - step_min_mv)*(value lt step_min_mv)
  let step_max_mv = step_max_mv + (value - step_max_mv)*(value gt step_max_mv)
  let value = low_mv_$lev
  let sink_min_mv = sink_min_mv + (value - sink_min_mv)*(value lt sink_min_mv)
  let value = high_mv_$lev
  let sink_max_mv = sink_max_mv + (value - sink_max_mv)*(value gt sink_max_mv)
  let value = idd_$lev
  let idd_max_na = idd_max_na + (value - idd_max_na)*(value gt idd_max_na)
  let value = off_$lev
  let idd_off_max_na = idd_off_max_na + (value - idd_off_max_na)*(value gt idd_off_max_na)
end
let step_spread = step_max_mv/step_min_mv
echo "starts = $&starts"
echo "start_us = $&start_us"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_spread = $&step_spread"
echo "sink_min_mv = $&sink_min_mv"
echo "sink_max_mv = $&sink_max_mv"
echo "idd_max_na = $&idd_max_na"
echo "idd_off_max_na = $&idd_off_max_na"
if starts ne 6
  echo "trim_bias_start: the cell did not start on every enable at lo, mid and hi"
  quit 1
end
.endc
.end
