* ==============================================================================
* cml_buffer.spice : estimated wire load of the tank buffer
* ==============================================================================

.subckt cml_buffer_wires INP INN OUTP OUTN EN IREF VSS
XC1  INP   VSS  cparasitic  c=4f
XC2  INN   VSS  cparasitic  c=4f
XC3  OUTP  VSS  cparasitic  c=5f
XC4  OUTN  VSS  cparasitic  c=5f
XC5  EN    VSS  cparasitic  c=1f
XC6  IREF  VSS  cparasitic  c=2f
.ends cml_buffer_wires
