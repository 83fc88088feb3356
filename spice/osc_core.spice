* ==============================================================================
* osc_core.spice : tank core with pair, tail, bank and fixed cap
* ==============================================================================

.include osc_bank.spice

.subckt osc_core LOP LON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 EN IREF VDD VSS

* negative resistance
xpair   LOP LON TAIL VSS            osc_pair

* tail mirror and enable
xtail   TAIL IREF EN VDD VSS        osc_tail

* switched bank
xbank   LOP LON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VDD VSS  osc_bank

* fixed tank capacitance
* Two plates in opposite orientation keep the tank symmetric.
xcfp    LOP LON  cap_cmim w=13.7e-6 l=13.7e-6 m=1
xcfn    LON LOP  cap_cmim w=13.7e-6 l=13.7e-6 m=1

.ends osc_core
