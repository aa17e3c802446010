* one SAR channel: comparator with its bit latches, two capacitor DACs and their drivers
.subckt channel topp topn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 vref vdd vss

* COMPARATOR AND BIT LATCHES
xcmp topp topn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 vdd vss comparator

* CAPACITOR DACS
xdacp topp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 vss capdac
xdacn topn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss capdac

* BOTTOM-PLATE DRIVERS
* each latch drives its driver directly, so no standard cell sits in the bit loop
xdrvp1 dp1 bp1 vref vss dac_driver mult=16
xdrvn1 dn1 bn1 vref vss dac_driver mult=16
xdrvp2 dp2 bp2 vref vss dac_driver mult=8
xdrvn2 dn2 bn2 vref vss dac_driver mult=8
xdrvp3 dp3 bp3 vref vss dac_driver mult=4
xdrvn3 dn3 bn3 vref vss dac_driver mult=4
xdrvp4 dp4 bp4 vref vss dac_driver mult=2
xdrvn4 dn4 bn4 vref vss dac_driver mult=2
xdrvp5 dp5 bp5 vref vss dac_driver mult=1
xdrvn5 dn5 bn5 vref vss dac_driver mult=1
xdrvp6 dp6 bp6 vref vss dac_driver mult=1
xdrvn6 dn6 bn6 vref vss dac_driver mult=1
xdrvp7 dp7 bp7 vref vss dac_driver mult=1
xdrvn7 dn7 bn7 vref vss dac_driver mult=1
xdrvp8 dp8 bp8 vref vss dac_driver mult=1
xdrvn8 dn8 bn8 vref vss dac_driver mult=1
xdrvp9 dp9 bp9 vref vss dac_driver mult=1
xdrvn9 dn9 bn9 vref vss dac_driver mult=1

* WIRE LOADS
* latch to driver across the array, longest for the MSB
xwp1 dp1 vss cparasitic c=6.0f
xwn1 dn1 vss cparasitic c=6.0f
xwp2 dp2 vss cparasitic c=6.0f
xwn2 dn2 vss cparasitic c=6.0f
xwp3 dp3 vss cparasitic c=3.0f
xwn3 dn3 vss cparasitic c=3.0f
xwp4 dp4 vss cparasitic c=3.0f
xwn4 dn4 vss cparasitic c=3.0f
xwp5 dp5 vss cparasitic c=3.0f
xwn5 dn5 vss cparasitic c=3.0f
xwp6 dp6 vss cparasitic c=3.0f
xwn6 dn6 vss cparasitic c=3.0f
xwp7 dp7 vss cparasitic c=3.0f
xwn7 dn7 vss cparasitic c=3.0f
xwp8 dp8 vss cparasitic c=3.0f
xwn8 dn8 vss cparasitic c=3.0f
xwp9 dp9 vss cparasitic c=3.0f
xwn9 dn9 vss cparasitic c=3.0f
.ends channel
