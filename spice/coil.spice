* ==============================================================================
* coil.spice : lumped 2 nH centre-tapped tank coil
* ==============================================================================
* The kit has no inductor model, so the coil is plain L and R. Each half is
* 1.0 nH with 1.508 ohm in series, Q = 10 at 2.4 GHz, and the halves are not
* coupled (k = 0).

.subckt coil LOP LON CT
L1  LOP  n1   1.0n
R1  n1   CT   1.508
L2  LON  n2   1.0n
R2  n2   CT   1.508
.ends coil
