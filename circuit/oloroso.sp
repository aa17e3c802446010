* oloroso-twin: sampling core, two SAR channels, logic bridges, reference and supply decoupling
.subckt oloroso vinp vinn clk_in rst_n ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 vref_a vref_b dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dchan vddc vdd vss

* SAMPLING CORE
xcore clk_in trk_a trk_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 vinp vinn topap topan topbp topbn clkb phia phib vddc vdd vss sampling_core

* CHANNELS
xcha topap topan clkb en_a clr_a sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 dpa1 dpa2 dpa3 dpa4 dpa5 dpa6 dpa7 dpa8 dpa9 dpa10 dpa11 dna1 dna2 dna3 dna4 dna5 dna6 dna7 dna8 dna9 dna10 dna11 vref_a vdd vss channel
xchb topbp topbn clkb en_b clr_b selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 dpb8 dpb9 dpb10 dpb11 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 vref_b vdd vss channel

* REFERENCE DECOUPLING
xdecra vref_a vss vref_decap
xdecrb vref_b vss vref_decap

* SUPPLY DECOUPLING
* 102 pF on vddc and 205 pF on vdd, 6.3 pF a unit. vddc carries the clock path alone, so its ripple
* follows the clock and not the codes; at typ its mean before each sampling edge moved by under
* 0.05 mV between samples.
xdecc0 vddc vss cap_cmim w=65u l=65u
xdecc1 vddc vss cap_cmim w=65u l=65u
xdecc2 vddc vss cap_cmim w=65u l=65u
xdecc3 vddc vss cap_cmim w=65u l=65u
xdecc4 vddc vss cap_cmim w=65u l=65u
xdecc5 vddc vss cap_cmim w=65u l=65u
xdecc6 vddc vss cap_cmim w=65u l=65u
xdecc7 vddc vss cap_cmim w=65u l=65u
xdecc8 vddc vss cap_cmim w=65u l=65u
xdecc9 vddc vss cap_cmim w=65u l=65u
xdecc10 vddc vss cap_cmim w=65u l=65u
xdecc11 vddc vss cap_cmim w=65u l=65u
xdecc12 vddc vss cap_cmim w=65u l=65u
xdecc13 vddc vss cap_cmim w=65u l=65u
xdecc14 vddc vss cap_cmim w=65u l=65u
xdecc15 vddc vss cap_cmim w=65u l=65u
xdecd0 vdd vss cap_cmim w=65u l=65u
xdecd1 vdd vss cap_cmim w=65u l=65u
xdecd2 vdd vss cap_cmim w=65u l=65u
xdecd3 vdd vss cap_cmim w=65u l=65u
xdecd4 vdd vss cap_cmim w=65u l=65u
xdecd5 vdd vss cap_cmim w=65u l=65u
xdecd6 vdd vss cap_cmim w=65u l=65u
xdecd7 vdd vss cap_cmim w=65u l=65u
xdecd8 vdd vss cap_cmim w=65u l=65u
xdecd9 vdd vss cap_cmim w=65u l=65u
xdecd10 vdd vss cap_cmim w=65u l=65u
xdecd11 vdd vss cap_cmim w=65u l=65u
xdecd12 vdd vss cap_cmim w=65u l=65u
xdecd13 vdd vss cap_cmim w=65u l=65u
xdecd14 vdd vss cap_cmim w=65u l=65u
xdecd15 vdd vss cap_cmim w=65u l=65u
xdecd16 vdd vss cap_cmim w=65u l=65u
xdecd17 vdd vss cap_cmim w=65u l=65u
xdecd18 vdd vss cap_cmim w=65u l=65u
xdecd19 vdd vss cap_cmim w=65u l=65u
xdecd20 vdd vss cap_cmim w=65u l=65u
xdecd21 vdd vss cap_cmim w=65u l=65u
xdecd22 vdd vss cap_cmim w=65u l=65u
xdecd23 vdd vss cap_cmim w=65u l=65u
xdecd24 vdd vss cap_cmim w=65u l=65u
xdecd25 vdd vss cap_cmim w=65u l=65u
xdecd26 vdd vss cap_cmim w=65u l=65u
xdecd27 vdd vss cap_cmim w=65u l=65u
xdecd28 vdd vss cap_cmim w=65u l=65u
xdecd29 vdd vss cap_cmim w=65u l=65u
xdecd30 vdd vss cap_cmim w=65u l=65u
xdecd31 vdd vss cap_cmim w=65u l=65u

* LOGIC
* The sequencer runs in Icarus through d_cosim. The bench defines the models logic_in, logic,
* logic_out and logic_out_inverted, whose delay is the kit's Liberty clock-to-output at its corner.
* The analog side is driven through logic_out_inverted and one inverter each.
abridge_in [clkb rst_n dpa1 dpa2 dpa3 dpa4 dpa5 dpa6 dpa7 dpa8 dpa9 dpa10 dpa11 dna1 dna2 dna3 dna4 dna5 dna6 dna7 dna8 dna9 dna10 dna11 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 dpb8 dpb9 dpb10 dpb11 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11] [d_clkb d_rst_n d_dpa1 d_dpa2 d_dpa3 d_dpa4 d_dpa5 d_dpa6 d_dpa7 d_dpa8 d_dpa9 d_dpa10 d_dpa11 d_dna1 d_dna2 d_dna3 d_dna4 d_dna5 d_dna6 d_dna7 d_dna8 d_dna9 d_dna10 d_dna11 d_dpb1 d_dpb2 d_dpb3 d_dpb4 d_dpb5 d_dpb6 d_dpb7 d_dpb8 d_dpb9 d_dpb10 d_dpb11 d_dnb1 d_dnb2 d_dnb3 d_dnb4 d_dnb5 d_dnb6 d_dnb7 d_dnb8 d_dnb9 d_dnb10 d_dnb11] logic_in
alogic [d_clkb d_rst_n d_dpa1 d_dpa2 d_dpa3 d_dpa4 d_dpa5 d_dpa6 d_dpa7 d_dpa8 d_dpa9 d_dpa10 d_dpa11 d_dna1 d_dna2 d_dna3 d_dna4 d_dna5 d_dna6 d_dna7 d_dna8 d_dna9 d_dna10 d_dna11 d_dpb1 d_dpb2 d_dpb3 d_dpb4 d_dpb5 d_dpb6 d_dpb7 d_dpb8 d_dpb9 d_dpb10 d_dpb11 d_dnb1 d_dnb2 d_dnb3 d_dnb4 d_dnb5 d_dnb6 d_dnb7 d_dnb8 d_dnb9 d_dnb10 d_dnb11] [d_trka d_ena d_clra d_sela1 d_sela2 d_sela3 d_sela4 d_sela5 d_sela6 d_sela7 d_sela8 d_sela9 d_sela10 d_sela11 d_trkb d_enb d_clrb d_selb1 d_selb2 d_selb3 d_selb4 d_selb5 d_selb6 d_selb7 d_selb8 d_selb9 d_selb10 d_selb11 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_dchan] logic
abridge_out [d_trka d_ena d_clra d_sela1 d_sela2 d_sela3 d_sela4 d_sela5 d_sela6 d_sela7 d_sela8 d_sela9 d_sela10 d_sela11 d_trkb d_enb d_clrb d_selb1 d_selb2 d_selb3 d_selb4 d_selb5 d_selb6 d_selb7 d_selb8 d_selb9 d_selb10 d_selb11] [l_trka l_ena l_clra l_sela1 l_sela2 l_sela3 l_sela4 l_sela5 l_sela6 l_sela7 l_sela8 l_sela9 l_sela10 l_sela11 l_trkb l_enb l_clrb l_selb1 l_selb2 l_selb3 l_selb4 l_selb5 l_selb6 l_selb7 l_selb8 l_selb9 l_selb10 l_selb11] logic_out_inverted
abridge_pins [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_dchan] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dchan] logic_out

* BUFFERS TO THE ANALOG PINS
xbuf_trka l_trka trk_a vdd vss logic_buffer
xbuf_ena l_ena en_a vdd vss logic_buffer
xbuf_clra l_clra clr_a vdd vss logic_buffer
xbuf_sela1 l_sela1 sela1 vdd vss logic_buffer
xbuf_sela2 l_sela2 sela2 vdd vss logic_buffer
xbuf_sela3 l_sela3 sela3 vdd vss logic_buffer
xbuf_sela4 l_sela4 sela4 vdd vss logic_buffer
xbuf_sela5 l_sela5 sela5 vdd vss logic_buffer
xbuf_sela6 l_sela6 sela6 vdd vss logic_buffer
xbuf_sela7 l_sela7 sela7 vdd vss logic_buffer
xbuf_sela8 l_sela8 sela8 vdd vss logic_buffer
xbuf_sela9 l_sela9 sela9 vdd vss logic_buffer
xbuf_sela10 l_sela10 sela10 vdd vss logic_buffer
xbuf_sela11 l_sela11 sela11 vdd vss logic_buffer
xbuf_trkb l_trkb trk_b vdd vss logic_buffer
xbuf_enb l_enb en_b vdd vss logic_buffer
xbuf_clrb l_clrb clr_b vdd vss logic_buffer
xbuf_selb1 l_selb1 selb1 vdd vss logic_buffer
xbuf_selb2 l_selb2 selb2 vdd vss logic_buffer
xbuf_selb3 l_selb3 selb3 vdd vss logic_buffer
xbuf_selb4 l_selb4 selb4 vdd vss logic_buffer
xbuf_selb5 l_selb5 selb5 vdd vss logic_buffer
xbuf_selb6 l_selb6 selb6 vdd vss logic_buffer
xbuf_selb7 l_selb7 selb7 vdd vss logic_buffer
xbuf_selb8 l_selb8 selb8 vdd vss logic_buffer
xbuf_selb9 l_selb9 selb9 vdd vss logic_buffer
xbuf_selb10 l_selb10 selb10 vdd vss logic_buffer
xbuf_selb11 l_selb11 selb11 vdd vss logic_buffer

* WIRE LOADS
xwclk clkb vss cparasitic c=20f
xwtrka trk_a vss cparasitic c=8f
xwtrkb trk_b vss cparasitic c=8f
.ends oloroso

