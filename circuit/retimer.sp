* RETIMER
.subckt retimer clk d x q vdd vss
xn1 ckn clk vss vss sg13_lv_nmos w=4u l=0.13u           $ local phases, wide for matching between channels
xp1 ckn clk vdd vdd sg13_lv_pmos w=8u l=0.13u           $ twice the NMOS
xn2 ckp ckn vss vss sg13_lv_nmos w=8u l=0.13u           $ slave gates and 50 fF of drawn tracks
xp2 ckp ckn vdd vdd sg13_lv_pmos w=16u l=0.13u          $ twice the NMOS

* master, transparent while clk is low
xn3 d ckn a vss sg13_lv_nmos w=4u l=0.13u               $ settles a before the edge, the request leads it by 0.5 ns at slow_cold
xp3 d ckp a vdd sg13_lv_pmos w=4u l=0.13u               $ as the NMOS, both pass a full swing
xn4 b a vss vss sg13_lv_nmos w=6u l=0.13u               $ shares its charge with s when the slave opens
xp4 b a vdd vdd sg13_lv_pmos w=12u l=0.13u              $ twice the NMOS
xn5 c b vss vss sg13_lv_nmos w=0.3u l=0.3u              $ weak keeper, overwritten by the input gate
xp5 c b vdd vdd sg13_lv_pmos w=0.3u l=0.3u              $ weak keeper
xn6 c ckp a vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum, the keeper sets the current
xp6 c ckn a vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum

* slave, transparent while clk is high
* Its pass gates and q's driver time the edge, so they are 0.2 um long to match
* between the channels.
xn7 b ckp s vss sg13_lv_nmos w=9u l=0.2u                $ wide, so that the clock edge alone sets q
xp7 b ckn s vdd sg13_lv_pmos w=9u l=0.2u                $ as the NMOS
xn8 q s vss vss sg13_lv_nmos w=9u l=0.2u                $ output inverter, load switch and 45 fF of tracks
xp8 q s vdd vdd sg13_lv_pmos w=18u l=0.2u               $ twice the NMOS
xn9 t q vss vss sg13_lv_nmos w=0.3u l=0.3u              $ weak keeper, overwritten by the slave gate
xp9 t q vdd vdd sg13_lv_pmos w=0.3u l=0.3u              $ weak keeper
xn10 t ckn s vss sg13_lv_nmos w=0.3u l=0.13u            $ minimum, the keeper sets the current
xp10 t ckp s vdd sg13_lv_pmos w=0.3u l=0.13u            $ minimum

* outputs, the request and its inverse
xn11 x q vss vss sg13_lv_nmos w=6u l=0.13u              $ trim input gates, about 30 fF
xp11 x q vdd vdd sg13_lv_pmos w=12u l=0.13u             $ twice the NMOS
.ends retimer
