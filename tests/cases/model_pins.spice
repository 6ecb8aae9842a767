* Top level with estimated loads on the RF pins

.subckt aldharvest rfp rfn vout vss
cw_rfp rfp vss 70f
cw_rfn rfn vss 55f
cw_vout vout vss 50f
.ends aldharvest
