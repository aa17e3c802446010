.subckt comparator inp inn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 vdd vss

* CLOCK GATE
* nclk is clk NAND en and starts the PMOS tails. clkg is clk AND en and opens the bit latches.
* The NMOS preamp's tail takes clk and en in series, so that stage starts with no gate delay.
xgp1 nclk clk vdd vdd sg13_lv_pmos w=3u l=0.13u           $ drives 16 um of tails, resets and clkg
xgp2 nclk en vdd vdd sg13_lv_pmos w=3u l=0.13u
xgn1 nclk clk gatemid vss sg13_lv_nmos w=4.5u l=0.13u    $ stacked, so wider than the PMOS
xgn2 gatemid en vss vss sg13_lv_nmos w=4.5u l=0.13u
xgp3 clkg nclk vdd vdd sg13_lv_pmos w=2u l=0.13u          $ ten small NAND inputs
xgn3 clkg nclk vss vss sg13_lv_nmos w=1u l=0.13u

* NMOS PREAMP
* Integrates on di1/di2 from vdd. It carries decision 1 at 0.6 V and is off near 0.2 V.
xnt1 ntail clk ntailmid vss sg13_lv_nmos w=3u l=0.13u     $ sets how fast di falls at 0.6 V
xnt2 ntailmid en vss vss sg13_lv_nmos w=3u l=0.13u
xn1 di1 inp ntail vss sg13_lv_nmos w=4u l=0.13u           $ small, to keep the top-plate load low
xn2 di2 inn ntail vss sg13_lv_nmos w=4u l=0.13u
xnr1 di1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u            $ precharge within the low phase
xnr2 di2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* PMOS PREAMP
* Integrates on dq1/dq2 from vss. Near threshold at 0.6 V and slow_cold, it carries the low common mode.
xpt ptail nclk vdd vdd sg13_lv_pmos w=4u l=0.13u          $ limits the rise of dq near 0.2 V
xp1 dq1 inp ptail vdd sg13_lv_pmos w=8u l=0.13u           $ twice the NMOS width for the weaker PMOS
xp2 dq2 inn ptail vdd sg13_lv_pmos w=8u l=0.13u
xpr1 dq1 nclk vss vss sg13_lv_nmos w=0.5u l=0.13u         $ precharge only, small to spare dq
xpr2 dq2 nclk vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1 dq1 dq2 vss vss sg13_lv_nmos w=1u l=0.13u             $ weak positive feedback, faster near 0.2 V
xq2 dq2 dq1 vss vss sg13_lv_nmos w=1u l=0.13u

* FOLD
* The PMOS preamp's outputs discharge the opposite di node, so di falls at every common mode.
* It is kept weak, because a strong fold empties di near 0.2 V before the latch has built up a difference.
xf1 di1 dq2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf2 di2 dq1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* Outputs start at vss and the one whose di falls first rises to vdd. At slow_cold the two thresholds
* add up to nearly vdd, so the pair regenerates slowly once both outputs sit near mid-rail. Most of
* the gain must come while the outputs are still low and the PMOS pair is well on.
xlt ltail nclk vdd vdd sg13_lv_pmos w=8u l=0.13u          $ a wider tail bought little speed for its power
xlp1 outp outn ltail vdd sg13_lv_pmos w=8u l=0.13u        $ most of the gain comes while the outputs are low
xlp2 outn outp ltail vdd sg13_lv_pmos w=8u l=0.13u
xln1 outp outn vss vss sg13_lv_nmos w=2u l=0.13u          $ wider only loads the outputs
xln2 outn outp vss vss sg13_lv_nmos w=2u l=0.13u
xlr1 outp di1 vss vss sg13_lv_nmos w=2u l=0.13u           $ holds the output low until di falls
xlr2 outn di2 vss vss sg13_lv_nmos w=2u l=0.13u

* CLEAR
* clr high at power-up gives every bit latch its start at 0
xcp clrb clr vdd vdd sg13_lv_pmos w=2u l=0.13u            $ twenty 0.5 um resets
xcn clrb clr vss vss sg13_lv_nmos w=1u l=0.13u

* BIT 1
* Listens while clk, en and sel1 are high. outp pulls dpb1 low through the stack, and the
* PMOS pair between dpb1 and dnb1 lets only the side that falls first go on.
xk1gp1 lkb1 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ enable rises long before the decision
xk1gp2 lkb1 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk1gn1 lkb1 clkg lkmid1 vss sg13_lv_nmos w=1u l=0.13u
xk1gn2 lkmid1 sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xk1ep lk1 lkb1 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ two 1.5 um gates
xk1en lk1 lkb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1sp1 dpb1 outp setp1 vss sg13_lv_nmos w=1u l=0.13u      $ ten of these load outp
xk1sp2 setp1 lk1 vss vss sg13_lv_nmos w=1.5u l=0.13u      $ wider, so the stack is set by outp
xk1xp dpb1 dnb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ holds dpb1 once dnb1 falls
xk1rp dpb1 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ clears within one low phase
xk1op dp1 dpb1 vdd vdd sg13_lv_pmos w=4u l=0.13u          $ mult 16 driver and 6 fF of wire
xk1on dp1 dpb1 vss vss sg13_lv_nmos w=2u l=0.13u
xk1kp dpb1 dp1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u        $ keeper, weak against the stack
xk1kn dpb1 dp1 vss vss sg13_lv_nmos w=0.15u l=0.5u        $ keeper, weak against the clear
xk1sn1 dnb1 outn setn1 vss sg13_lv_nmos w=1u l=0.13u
xk1sn2 setn1 lk1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk1xn dnb1 dpb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk1rn dnb1 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk1onp dn1 dnb1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xk1onn dn1 dnb1 vss vss sg13_lv_nmos w=2u l=0.13u
xk1knp dnb1 dn1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk1knn dnb1 dn1 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 2, as bit 1
xk2gp1 lkb2 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2gp2 lkb2 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2gn1 lkb2 clkg lkmid2 vss sg13_lv_nmos w=1u l=0.13u
xk2gn2 lkmid2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u
xk2ep lk2 lkb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk2en lk2 lkb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2sp1 dpb2 outp setp2 vss sg13_lv_nmos w=1u l=0.13u
xk2sp2 setp2 lk2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk2xp dpb2 dnb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2rp dpb2 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2op dp2 dpb2 vdd vdd sg13_lv_pmos w=3u l=0.13u          $ mult 8 driver and 6 fF of wire
xk2on dp2 dpb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk2kp dpb2 dp2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk2kn dpb2 dp2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk2sn1 dnb2 outn setn2 vss sg13_lv_nmos w=1u l=0.13u
xk2sn2 setn2 lk2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk2xn dnb2 dpb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2rn dnb2 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2onp dn2 dnb2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xk2onn dn2 dnb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk2knp dnb2 dn2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk2knn dnb2 dn2 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 3, as bit 1
xk3gp1 lkb3 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3gp2 lkb3 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3gn1 lkb3 clkg lkmid3 vss sg13_lv_nmos w=1u l=0.13u
xk3gn2 lkmid3 sel3 vss vss sg13_lv_nmos w=1u l=0.13u
xk3ep lk3 lkb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk3en lk3 lkb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk3sp1 dpb3 outp setp3 vss sg13_lv_nmos w=1u l=0.13u
xk3sp2 setp3 lk3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk3xp dpb3 dnb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3rp dpb3 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3op dp3 dpb3 vdd vdd sg13_lv_pmos w=2u l=0.13u          $ mult 4 driver and 3 fF of wire
xk3on dp3 dpb3 vss vss sg13_lv_nmos w=1u l=0.13u
xk3kp dpb3 dp3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk3kn dpb3 dp3 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk3sn1 dnb3 outn setn3 vss sg13_lv_nmos w=1u l=0.13u
xk3sn2 setn3 lk3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk3xn dnb3 dpb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3rn dnb3 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk3onp dn3 dnb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xk3onn dn3 dnb3 vss vss sg13_lv_nmos w=1u l=0.13u
xk3knp dnb3 dn3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk3knn dnb3 dn3 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 4, as bit 1
xk4gp1 lkb4 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4gp2 lkb4 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4gn1 lkb4 clkg lkmid4 vss sg13_lv_nmos w=1u l=0.13u
xk4gn2 lkmid4 sel4 vss vss sg13_lv_nmos w=1u l=0.13u
xk4ep lk4 lkb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk4en lk4 lkb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk4sp1 dpb4 outp setp4 vss sg13_lv_nmos w=1u l=0.13u
xk4sp2 setp4 lk4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk4xp dpb4 dnb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4rp dpb4 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4op dp4 dpb4 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 2 driver and 3 fF of wire
xk4on dp4 dpb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk4kp dpb4 dp4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk4kn dpb4 dp4 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk4sn1 dnb4 outn setn4 vss sg13_lv_nmos w=1u l=0.13u
xk4sn2 setn4 lk4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk4xn dnb4 dpb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4rn dnb4 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk4onp dn4 dnb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk4onn dn4 dnb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk4knp dnb4 dn4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk4knn dnb4 dn4 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 5, as bit 1
xk5gp1 lkb5 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5gp2 lkb5 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5gn1 lkb5 clkg lkmid5 vss sg13_lv_nmos w=1u l=0.13u
xk5gn2 lkmid5 sel5 vss vss sg13_lv_nmos w=1u l=0.13u
xk5ep lk5 lkb5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk5en lk5 lkb5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk5sp1 dpb5 outp setp5 vss sg13_lv_nmos w=1u l=0.13u
xk5sp2 setp5 lk5 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk5xp dpb5 dnb5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5rp dpb5 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5op dp5 dpb5 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 1 driver and 3 fF of wire
xk5on dp5 dpb5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk5kp dpb5 dp5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk5kn dpb5 dp5 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk5sn1 dnb5 outn setn5 vss sg13_lv_nmos w=1u l=0.13u
xk5sn2 setn5 lk5 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk5xn dnb5 dpb5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5rn dnb5 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk5onp dn5 dnb5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk5onn dn5 dnb5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk5knp dnb5 dn5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk5knn dnb5 dn5 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 6, as bit 1
xk6gp1 lkb6 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6gp2 lkb6 sel6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6gn1 lkb6 clkg lkmid6 vss sg13_lv_nmos w=1u l=0.13u
xk6gn2 lkmid6 sel6 vss vss sg13_lv_nmos w=1u l=0.13u
xk6ep lk6 lkb6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk6en lk6 lkb6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk6sp1 dpb6 outp setp6 vss sg13_lv_nmos w=1u l=0.13u
xk6sp2 setp6 lk6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk6xp dpb6 dnb6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6rp dpb6 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6op dp6 dpb6 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 1 driver and 3 fF of wire
xk6on dp6 dpb6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk6kp dpb6 dp6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk6kn dpb6 dp6 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk6sn1 dnb6 outn setn6 vss sg13_lv_nmos w=1u l=0.13u
xk6sn2 setn6 lk6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk6xn dnb6 dpb6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6rn dnb6 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk6onp dn6 dnb6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk6onn dn6 dnb6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk6knp dnb6 dn6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk6knn dnb6 dn6 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 7, as bit 1
xk7gp1 lkb7 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7gp2 lkb7 sel7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7gn1 lkb7 clkg lkmid7 vss sg13_lv_nmos w=1u l=0.13u
xk7gn2 lkmid7 sel7 vss vss sg13_lv_nmos w=1u l=0.13u
xk7ep lk7 lkb7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk7en lk7 lkb7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk7sp1 dpb7 outp setp7 vss sg13_lv_nmos w=1u l=0.13u
xk7sp2 setp7 lk7 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk7xp dpb7 dnb7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7rp dpb7 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7op dp7 dpb7 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 1 driver and 3 fF of wire
xk7on dp7 dpb7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk7kp dpb7 dp7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk7kn dpb7 dp7 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk7sn1 dnb7 outn setn7 vss sg13_lv_nmos w=1u l=0.13u
xk7sn2 setn7 lk7 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk7xn dnb7 dpb7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7rn dnb7 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk7onp dn7 dnb7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk7onn dn7 dnb7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk7knp dnb7 dn7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk7knn dnb7 dn7 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 8, as bit 1
xk8gp1 lkb8 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8gp2 lkb8 sel8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8gn1 lkb8 clkg lkmid8 vss sg13_lv_nmos w=1u l=0.13u
xk8gn2 lkmid8 sel8 vss vss sg13_lv_nmos w=1u l=0.13u
xk8ep lk8 lkb8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk8en lk8 lkb8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk8sp1 dpb8 outp setp8 vss sg13_lv_nmos w=1u l=0.13u
xk8sp2 setp8 lk8 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk8xp dpb8 dnb8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8rp dpb8 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8op dp8 dpb8 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 1 driver and 3 fF of wire
xk8on dp8 dpb8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk8kp dpb8 dp8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk8kn dpb8 dp8 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk8sn1 dnb8 outn setn8 vss sg13_lv_nmos w=1u l=0.13u
xk8sn2 setn8 lk8 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk8xn dnb8 dpb8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8rn dnb8 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk8onp dn8 dnb8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk8onn dn8 dnb8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk8knp dnb8 dn8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk8knn dnb8 dn8 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 9, as bit 1
xk9gp1 lkb9 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9gp2 lkb9 sel9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9gn1 lkb9 clkg lkmid9 vss sg13_lv_nmos w=1u l=0.13u
xk9gn2 lkmid9 sel9 vss vss sg13_lv_nmos w=1u l=0.13u
xk9ep lk9 lkb9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk9en lk9 lkb9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk9sp1 dpb9 outp setp9 vss sg13_lv_nmos w=1u l=0.13u
xk9sp2 setp9 lk9 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk9xp dpb9 dnb9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9rp dpb9 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9op dp9 dpb9 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ mult 1 driver and 3 fF of wire
xk9on dp9 dpb9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk9kp dpb9 dp9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk9kn dpb9 dp9 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk9sn1 dnb9 outn setn9 vss sg13_lv_nmos w=1u l=0.13u
xk9sn2 setn9 lk9 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk9xn dnb9 dpb9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9rn dnb9 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk9onp dn9 dnb9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk9onn dn9 dnb9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk9knp dnb9 dn9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk9knn dnb9 dn9 vss vss sg13_lv_nmos w=0.15u l=0.5u

* BIT 10, as bit 1
xk10gp1 lkb10 clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10gp2 lkb10 sel10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10gn1 lkb10 clkg lkmid10 vss sg13_lv_nmos w=1u l=0.13u
xk10gn2 lkmid10 sel10 vss vss sg13_lv_nmos w=1u l=0.13u
xk10ep lk10 lkb10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk10en lk10 lkb10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk10sp1 dpb10 outp setp10 vss sg13_lv_nmos w=1u l=0.13u
xk10sp2 setp10 lk10 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk10xp dpb10 dnb10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10rp dpb10 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10op dp10 dpb10 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ the logic's input bridge only
xk10on dp10 dpb10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk10kp dpb10 dp10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk10kn dpb10 dp10 vss vss sg13_lv_nmos w=0.15u l=0.5u
xk10sn1 dnb10 outn setn10 vss sg13_lv_nmos w=1u l=0.13u
xk10sn2 setn10 lk10 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk10xn dnb10 dpb10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10rn dnb10 clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk10onp dn10 dnb10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk10onn dn10 dnb10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk10knp dnb10 dn10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xk10knn dnb10 dn10 vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends comparator
