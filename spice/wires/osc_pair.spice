* ==============================================================================
* osc_pair.spice : estimated wire load of the cross-coupled pair
* ==============================================================================

.subckt osc_pair_wires LOP LON TAIL VSS
XC1  LOP   VSS  cparasitic c=30f
XC2  LON   VSS  cparasitic c=30f
XC3  TAIL  VSS  cparasitic c=20f
.ends osc_pair_wires
