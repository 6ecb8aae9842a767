source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)
set figures [dict create]

# Both held supplies count, because the comparator's VRECT2 branch and the trim legs
# on that side draw from VRECT2.
foreach code {-7 0 7} {
    set deck "* quiescent, code $code\n[bench::header]\n"
    append deck {
vout vout 0 {vdd}
vrect2 vrect2 0 0.95
iref vout iref {iref}
vdis dis 0 0
xdet vout dis en en_b 0 detector
xcore vrect2 vout vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core
}
    append deck [bench::trim_sources $code] \n
    append deck {
.tran 10n 30u 0 20n
.save i(vout) i(vrect2) v(en)
.control
run
let supply = -i(vout) - i(vrect2)
meas tran iq avg supply from=25u to=30u
meas tran en_v avg v(en) from=25u to=30u
let iq_na = iq*1e9
echo "iq_na = $&iq_na"
echo "en_v = $&en_v"
.endc
.end
}
    set result [spice::run [file join $folder [format "code_%+d" $code]] $deck {iq_na en_v}]
    if {[dict get $result en_v] < 0.9} {
        error "detector did not enable at code $code: en at [dict get $result en_v] V"
    }
    dict set figures iq_[bench::Label $code]_na [dict get $result iq_na]
}
dict set figures iq_na [bench::worst $figures [dict keys $figures]]
spice::emit $figures
