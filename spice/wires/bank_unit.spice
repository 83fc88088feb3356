* ==============================================================================
* bank_unit.spice : estimated wire loads of one bank unit
* ==============================================================================

.subckt bank_unit_wires LOP LON A B SW VSS
XC1  LOP  VSS  cparasitic c=0.6f
XC2  LON  VSS  cparasitic c=0.6f
XC3  A    VSS  cparasitic c=0.4f
XC4  B    VSS  cparasitic c=0.4f
XC5  SW   VSS  cparasitic c=0.8f
.ends bank_unit_wires
