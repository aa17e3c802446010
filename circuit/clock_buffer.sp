* CLOCK INPUT BUFFER
.subckt clock_buffer clk_in clkr clkb vdd vss
xn1 c1 clk_in vss vss sg13_lv_nmos w=4u l=0.13u         $ 15 fF on the 50 ohm line, under 1 ps
xp1 c1 clk_in vdd vdd sg13_lv_pmos w=8u l=0.13u         $ twice the NMOS for equal edges
xn2 clkr c1 vss vss sg13_lv_nmos w=10u l=0.13u          $ two retimers and their wires, about 70 fF
xp2 clkr c1 vdd vdd sg13_lv_pmos w=20u l=0.13u          $ twice the NMOS
xn3 clkb c1 vss vss sg13_lv_nmos w=5u l=0.13u           $ two clock gates and the bridge, about 30 fF
xp3 clkb c1 vdd vdd sg13_lv_pmos w=10u l=0.13u          $ twice the NMOS
.ends clock_buffer
