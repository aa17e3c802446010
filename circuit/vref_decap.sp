* 78 pF, which damps the bond wire's 5 ohm and 1 nH at about 0.7 of critical, so the droop of one DAC
* step is gone by the next decision. It stays under the 120 to 285 pF band, where that droop is largest.
.subckt vref_decap vref vss
xc0 vref vss cap_cmim w=65u l=65u
xc1 vref vss cap_cmim w=65u l=65u
xc2 vref vss cap_cmim w=65u l=65u
xc3 vref vss cap_cmim w=65u l=65u
xc4 vref vss cap_cmim w=65u l=65u
xc5 vref vss cap_cmim w=65u l=65u
xc6 vref vss cap_cmim w=65u l=65u
xc7 vref vss cap_cmim w=65u l=65u
xc8 vref vss cap_cmim w=65u l=65u
xc9 vref vss cap_cmim w=65u l=65u
xc10 vref vss cap_cmim w=65u l=65u
xc11 vref vss cap_cmim w=65u l=65u
.ends vref_decap
