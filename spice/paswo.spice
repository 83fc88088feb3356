* ==============================================================================
* paswo.spice : PASWO analog top level
* ==============================================================================
.include prescaler.spice
.include wires/cml_buffer.spice
.include wires/cml2cmos.spice

.subckt paswo VDD VSS IREF EN DIV_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 LOP LON DIV4

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
xcore   LOP LON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 EN IREF VDD VSS  osc_core
xcoil   LOP LON VDD                                                       coil

* ------------------------------------------------------------------------------
* Buffer, on with EN
* ------------------------------------------------------------------------------
xbuf    LOP LON BUFP BUFN EN IREF VDD VSS  cml_buffer
xwbuf   LOP LON BUFP BUFN EN IREF VSS      cml_buffer_wires

* ------------------------------------------------------------------------------
* Divider chain, on with DIV_EN
* ------------------------------------------------------------------------------
xdiv    BUFP BUFN D4P D4N DIV_EN IREF VDD VSS  prescaler
xconv   D4P D4N DIV4 DIV_EN IREF VDD VSS       cml2cmos
xwconv  D4P D4N DIV4 DIV_EN IREF VSS           cml2cmos_wires

.ends paswo
