* SHARED TRIM BIAS
* The resistor and the diode sit on the clock supply with the node that the trims
* discharge, so the delay is R*C and does not follow the channels' supply.
.subckt trim_bias vbn vbp vdd vss
xr vdd vbn vss rppd w=0.5u l=35u                        $ 18.5 kohm, sets I = (vdd - Vgs,n)/R for the drawn unit of 3.6 fF
xnd vbn vbn vss vss sg13_lv_nmos w=2u l=1u              $ reference for the starving device and the trip stage
xcn vbn vss cap_cmim w=26u l=26u                        $ 1 pF against the kick of each starting discharge
xnm vbp vbn vss vss sg13_lv_nmos w=2u l=1u              $ copy of the diode, I for the PMOS reference
xpd vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u              $ one finger of the trip-stage load, so xcl carries 24 I
xcp vbp vdd cap_cmim w=4u l=4u                          $ 25 fF, quiets the PMOS reference
.ends trim_bias
