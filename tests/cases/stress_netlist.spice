Made-up IP for the stress bench tests
* ==============================================================================
* stress_netlist.spice : small IP and fixture for the stress bench tests
* ==============================================================================

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* The pair, tail, dummy and bit 0 are flat with extracted net names. Bit 1
* comes from a subcircuit, as in the schematic.
.subckt unit LOP LON A B SW VSS
XCA  LOP  A  cap_cmim w=3.52e-6 l=3.84e-6 m=1
XCB  LON  B  cap_cmim w=3.52e-6 l=3.84e-6 m=1
XMSW A SW B VSS  sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends unit

.subckt osc_core LOP LON CODE0 CODE1 EN IREF VDD VSS
X1   TAIL LOP LON VSS  sg13_lv_nmos w=2u l=0.13u m=80
X2   LOP LON TAIL VSS  sg13_lv_nmos w=2u l=0.13u m=80
X3   TAIL IREF xtail.source VSS  sg13_lv_nmos w=5u l=0.26u m=55
X4   xtail.source EN VSS VSS  sg13_lv_nmos w=4u l=0.13u m=55
X5   pair_0/pair-1.G pair_0/pair-1.G pair_0/pair-1.G VSS  sg13_lv_nmos w=2u l=0.13u m=20
X6   LOP r1c1/ca.C2  cap_cmim l=3.84u w=3.52u
X7   LON r1c1/cb.C2  cap_cmim l=3.84u w=3.52u
X8   r1c1/cb.C2 CODE0 r1c1/ca.C2 VSS  sg13_lv_nmos w=2u l=0.13u m=2
X9   r1c1/ca.C2 CODE0 VDD VDD  sg13_lv_pmos w=0.15u l=2u
X10  VSS CODE0 r1c1/cb.C2 VSS  sg13_lv_nmos
+    w=0.15u l=0.5u
XU1  LOP LON A1 B1 CODE1 VSS  unit
XMUP A1 CODE1 VDD VDD  sg13_lv_pmos w=0.15u l=2u ; pull-up of bit 1
.ends osc_core

* ------------------------------------------------------------------------------
* Buffer and converter
* ------------------------------------------------------------------------------
.subckt cml_buffer INP INN OUTP OUTN EN VDD VSS
XR1  VDD OUTN VSS  rppd w=2e-6 l=2.4e-6 m=1 b=0
XM1  OUTN INP NET1 VSS  sg13_lv_nmos w=20u l=0.13u ng=4
XM2  OUTP INN NET1 VSS  sg13_lv_nmos w=20u l=0.13u ng=4
XMT  NET1 EN 0 VSS  sg13_lv_nmos w=75u l=0.26u ng=15
.ends cml_buffer

.subckt cml2cmos INP OUT VDD VSS
XMP  OUT INP VDD VDD  sg13_lv_pmos w=2u l=0.13u
XMN  OUT INP VSS VSS  sg13_lv_nmos w=1u l=0.13u
.ends cml2cmos

.subckt paswo VDD VSS IREF EN CODE0 CODE1 LOP LON DIV4
xcore  LOP LON CODE0 CODE1 EN IREF VDD VSS  osc_core
xbuf   LOP LON BUFP BUFN EN VDD VSS  cml_buffer
xconv  BUFP DIV4 VDD VSS  cml2cmos
.ends paswo

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
.subckt mixer_load LOP LON MIXCM VSS
XMP  MIXCM  LOP  MIXCM  VSS  sg13_lv_nmos w=10u l=0.13u ng=1
XMN  MIXCM  LON  MIXCM  VSS  sg13_lv_nmos w=10u l=0.13u ng=1
.ends mixer_load

xdut   vdd vss iref en code0 code1 lop lon div4  paswo
xmix   lop lon mixcm vss  mixer_load
xflop  q qn div4 qn vdd vdd vss  sg13g2_dfrbp_1
vmix   mixcm 0 0.6

.control
save v(lop)
.endc

.end
