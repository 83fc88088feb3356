* ==============================================================================
* osc_tail.spice : estimated wire load of the tail and bias switch
* ==============================================================================

.subckt osc_tail_wires TAIL IREF EN VDD VSS
XC1  TAIL  VSS  cparasitic c=12f
XC2  IREF  VSS  cparasitic c=15f
XC3  EN    VSS  cparasitic c=3f
.ends osc_tail_wires
