* aldharvest top level

.subckt aldharvest rfp rfn vout vhp vrect2 iref trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 dis vss

* RECTIFIERS
xlp rfp rfn vout vss lp_rectifier
xhp rfp rfn vrect2 vss hp_rectifier

* VOLTAGE-AWARE PATH
xdet vout dis en en_b vss detector
xcore vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 vss path_core

* CSTORE
* 30 pF holds VRECT2 up while the comparator opens the switch after a power drop
xcstore vrect2 vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122 mf=1 m=1

* ESTIMATED WIRE LOADS
* MIM bottom plates of the couplers (met3 over field) plus routing to the pins
cw_rfp rfp vss 70f
cw_rfn rfn vss 70f
* Cstore bottom plate sits on vss, so only routing here
cw_vrect2 vrect2 vss 30f
cw_vout vout vss 50f
cw_vhp vhp vss 20f
cw_en en vss 5f
cw_en_b en_b vss 5f

.ends aldharvest
