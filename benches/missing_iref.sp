* missing_iref: VRECT2 ramped through the thresholds both ways with the iref pin open

* TIMING
* VOUT comes up to vdd in 2 us and the detector enables the core with no IREF. VRECT2
* then ramps at 1 mV/us from VOUT - 80 mV to VOUT + 100 mV and back, the tester's trim
* ramp, so a switch that closes on leakage has time to do so.
.param lo=-0.08 hi=0.10 t_up=20u t_top=200u t_down=210u t_end=390u
.csparam t_watch=3u
.csparam t_ramp={t_up}
.csparam t_end={t_end}
.csparam vhold={vdd}

* SUPPLY AND TESTER
vsupply vout 0 pwl(0 0 2u {vdd})
vtester tester 0 pwl(0 0 2u {vdd+lo} {t_up} {vdd+lo} {t_top} {vdd+hi} {t_down} {vdd+hi} {t_end} {vdd+lo})
rtester tester vrect2 100
vdis dis 0 0

* DETECTOR AND CORE
* The iref pin is wired to path_core and nothing else.
xdet vout dis en en_b 0 detector
xcore vrect2 vhp vout iref en en_b 0 0 0 0 0 0 0 path_core
vpath vhp vout 0

.tran 20n {t_end} 0 50n
.save v(vout) v(vrect2) v(en) v(xcore.vsw) i(vpath)

.control
run

* ENABLE
* The switch must be held open by the missing bias, not by a detector that never
* enabled the core, so EN must stay high over both ramps.
meas tran en_min min v(en) from=$&t_ramp to=$&t_end
echo "en_min_v = $&en_min"
if en_min lt 0.9*vhold
  echo "missing_iref: EN fell to $&en_min V during the ramps, so the core was not enabled"
  quit 1
end

* SWITCH
* VOUT starts at 0 V, so the divisor is kept off zero before the watch begins
let vsw_share = v(xcore.vsw)/(v(vout) + (v(vout) lt 1m))
meas tran vsw_share_min min vsw_share from=$&t_watch to=$&t_end
meas tran path_max max i(vpath) from=$&t_ramp to=$&t_end
let path_max_ua = path_max*1e6
let vsw_min_pct = vsw_share_min*100
echo "vsw_min_pct = $&vsw_min_pct"
echo "path_max_ua = $&path_max_ua"
.endc
.end
