inverter DC sweep for the wrdata reader test
* ----------------------------------------------------------------------------
* wrdata_dc.sp   inverter DC sweep written with wrdata
* ----------------------------------------------------------------------------
* This deck generated wrdata_dc.txt with ngspice 45 in batch mode
* (ngspice -b wrdata_dc.sp), run in a scratch folder. Level-1 models are used
* so that no PDK is needed.

.model nch nmos level=1 vto=0.45 kp=200u
.model pch pmos level=1 vto=-0.45 kp=80u

vdd  vdd 0 1.8
vin  q   0 0

mp   qb  q vdd vdd pch w=1u l=0.15u
mn   qb  q 0   0   nch w=1u l=0.15u

.control
set wr_singlescale
set wr_vecnames
dc vin 0 1.8 0.05
wrdata wrdata_dc.txt v(qb) i(vdd)
.endc

.end
