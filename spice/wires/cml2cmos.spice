* ==============================================================================
* cml2cmos.spice : estimated wire loads of the CML-to-CMOS converter
* ==============================================================================
.subckt cml2cmos_wires INP INN OUT DIV_EN IREF VSS
XC1  INP     VSS  cparasitic  c=2f
XC2  INN     VSS  cparasitic  c=2f
XC3  OUT     VSS  cparasitic  c=3f
XC4  DIV_EN  VSS  cparasitic  c=1f
XC5  IREF    VSS  cparasitic  c=1f
.ends cml2cmos_wires
