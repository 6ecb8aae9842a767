* Harvester started from 0 V with DIS tied to VOUT, at the power that the deck sets
* as pdbm. Shared by cold_start and well_start.
.include ../spice/aldharvest.spice
.include board.spice

.param vsrc={sqrt(8*50*1e-3*10**(pdbm/10))}

* SOURCE AND BOARD
vs src 0 sin(0 {vsrc} 915e6)
rs src s1 50
xboard s1 rfp rfn board

* MACRO
xdut rfp rfn vout vout vrect2 iref 0 0 0 0 0 0 vout 0 aldharvest
iref vout iref {iref}

* LOAD
rload vout 0 15k
cload vout 0 100p

.ic v(vout)=0 v(vrect2)=0
