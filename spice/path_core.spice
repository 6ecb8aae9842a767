.subckt path_core vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 vss
Xcomparator vrect2 vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 close vss comparator
Xdriver close vsw vout en vss driver
Xswitch vrect2 vhp vsw well path_switch
.ends
