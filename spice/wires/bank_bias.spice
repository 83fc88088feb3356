* ==============================================================================
* bank_bias.spice : estimated wire loads of one unit's share of bank bias
* ==============================================================================

.subckt bank_bias_wires A B SW VDD VSS
XC1  A    VSS  cparasitic c=0.3f
XC2  B    VSS  cparasitic c=0.3f
XC3  SW   VSS  cparasitic c=0.2f
.ends bank_bias_wires
