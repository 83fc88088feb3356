* ==============================================================================
* cml_latch_low.spice : estimated wire load of the second-stage latch
* ==============================================================================

.subckt cml_latch_low_wires D DB CK CKB Q QB DIV_EN IREF VSS
XC1  D       VSS  cparasitic  c=2f
XC2  DB      VSS  cparasitic  c=2f
XC3  CK      VSS  cparasitic  c=2f
XC4  CKB     VSS  cparasitic  c=2f
XC5  Q       VSS  cparasitic  c=3f
XC6  QB      VSS  cparasitic  c=3f
XC7  DIV_EN  VSS  cparasitic  c=1f
XC8  IREF    VSS  cparasitic  c=1f
.ends cml_latch_low_wires
