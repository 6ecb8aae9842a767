* Top level with no estimated load on rfn

.subckt aldharvest rfp rfn vout vss
cw_rfp rfp vss 70f
cw_vout vout vss 50f
.ends aldharvest
