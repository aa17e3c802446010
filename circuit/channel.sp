* one SAR channel: comparator with its bit latches, two capacitor DACs and their drivers
.subckt channel topp topn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 vref vdd vss

* COMPARATOR AND BIT LATCHES
xcmp topp topn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 vdd vss comparator

* CAPACITOR DACS
xdacp topp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 vss capdac
xdacn topn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vss capdac

* BOTTOM-PLATE DRIVERS
* Each latch drives its own driver, so no standard cell sits in the bit loop. Widths follow the
* weight: 0.06 um of holder and 0.027 um of pull-down a unit, 0.3 um at least.
xdrvp1 dp1 bp1 vref vss dac_driver wn=6.4u wp=14.2u $ 236 units
xdrvn1 dn1 bn1 vref vss dac_driver wn=6.4u wp=14.2u
xdrvp2 dp2 bp2 vref vss dac_driver wn=3.4u wp=7.6u $ 126 units
xdrvn2 dn2 bn2 vref vss dac_driver wn=3.4u wp=7.6u
xdrvp3 dp3 bp3 vref vss dac_driver wn=1.8u wp=4.1u $ 68 units
xdrvn3 dn3 bn3 vref vss dac_driver wn=1.8u wp=4.1u
xdrvp4 dp4 bp4 vref vss dac_driver wn=1u wp=2.2u $ 37 units
xdrvn4 dn4 bn4 vref vss dac_driver wn=1u wp=2.2u
xdrvp5 dp5 bp5 vref vss dac_driver wn=0.5u wp=1.2u $ 20 units
xdrvn5 dn5 bn5 vref vss dac_driver wn=0.5u wp=1.2u
xdrvp6 dp6 bp6 vref vss dac_driver wn=0.3u wp=0.7u $ 11 units
xdrvn6 dn6 bn6 vref vss dac_driver wn=0.3u wp=0.7u
xdrvp7 dp7 bp7 vref vss dac_driver wn=0.3u wp=0.4u $ 6 units
xdrvn7 dn7 bn7 vref vss dac_driver wn=0.3u wp=0.4u
xdrvp8 dp8 bp8 vref vss dac_driver wn=0.3u wp=0.3u $ 4 units
xdrvn8 dn8 bn8 vref vss dac_driver wn=0.3u wp=0.3u
xdrvp9 dp9 bp9 vref vss dac_driver wn=0.3u wp=0.3u $ 2 units
xdrvn9 dn9 bn9 vref vss dac_driver wn=0.3u wp=0.3u
xdrvp10 dp10 bp10 vref vss dac_driver wn=0.3u wp=0.3u $ 1 unit
xdrvn10 dn10 bn10 vref vss dac_driver wn=0.3u wp=0.3u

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
xwp10 dp10 vss cparasitic c=3.0f
xwn10 dn10 vss cparasitic c=3.0f
* decision 11 reaches the logic only
xwp11 dp11 vss cparasitic c=3.0f
xwn11 dn11 vss cparasitic c=3.0f
.ends channel
