* ==============================================================================
* mixer_load.spice : one mixer switch pair on the tank nodes
* ==============================================================================

.subckt mixer_load LOP LON MIXCM VSS
XMP  MIXCM  LOP  MIXCM  VSS  sg13_lv_nmos w=10u l=0.13u ng=1
XMN  MIXCM  LON  MIXCM  VSS  sg13_lv_nmos w=10u l=0.13u ng=1
.ends mixer_load
