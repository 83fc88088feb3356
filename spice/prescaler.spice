* ==============================================================================
* prescaler.spice : CML divide-by-4 from two latch pairs
* ==============================================================================
.include wires/cml_latch.spice
.include wires/cml_latch_low.spice

.subckt prescaler INP INN OUTP OUTN DIV_EN IREF VDD VSS

* ------------------------------------------------------------------------------
* First divide-by-2, clocked at RF
* ------------------------------------------------------------------------------
XM1   H1N H1P INP INN M1P M1N DIV_EN IREF VDD VSS  cml_latch
XS1   M1P M1N INN INP H1P H1N DIV_EN IREF VDD VSS  cml_latch
XWM1  H1N H1P INP INN M1P M1N DIV_EN IREF VSS      cml_latch_wires
XWS1  M1P M1N INN INP H1P H1N DIV_EN IREF VSS      cml_latch_wires

* ------------------------------------------------------------------------------
* Second divide-by-2, clocked at RF/2
* ------------------------------------------------------------------------------
XM2   OUTN OUTP H1P H1N M2P M2N DIV_EN IREF VDD VSS  cml_latch_low
XS2   M2P M2N H1N H1P OUTP OUTN DIV_EN IREF VDD VSS  cml_latch_low
XWM2  OUTN OUTP H1P H1N M2P M2N DIV_EN IREF VSS      cml_latch_low_wires
XWS2  M2P M2N H1N H1P OUTP OUTN DIV_EN IREF VSS      cml_latch_low_wires

.ends prescaler
