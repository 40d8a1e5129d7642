* ilogate_core: the analog channel (bias, preamplifier, two interleaved integrators, mux,
* comparator and the six level-up drivers), with estimated wire loads on the nets between blocks.
*
* Ports: avdd dvdd vss supplies (3.3 V analog, 1.2 V logic); in_p in_n the PMT input and its
* matched dummy (50 ohm on-chip terminations to vrefin); iref the 10 uA bench reference (into the
* pin); vth_p vth_n the bench threshold; int_a int_b rst_a rst_b sel_a strobe the 1.2 V phase lines
* from ilogate_seq; dec the held 1.2 V decision. This level only instantiates; every device is in
* a block of its own file. The wire loads are estimates (marked) until the blocks are drawn.
.subckt ilogate_core avdd dvdd vss in_p in_n iref vth_p vth_n int_a int_b rst_a rst_b sel_a strobe dec
xbias iref ibp ibi_a ibi_b ibc vcm vcasc vrefin avdd vss ilogate_bias
xpre in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss ilogate_preamp
xinta pre_p pre_n a_p a_n fa_p fa_n vcm sint_a sint_a_b srst_a srst_a_b ibi_a avdd vss ilogate_integrator
xintb pre_p pre_n b_p b_n fb_p fb_n vcm sint_b sint_b_b srst_b srst_b_b ibi_b avdd vss ilogate_integrator
xmux a_p a_n b_p b_n ssel ssel_b m_p m_n avdd vss ilogate_mux
xcmp m_p m_n vth_p vth_n sstb sstb_b dec ibc avdd dvdd vss ilogate_comparator
xlu_ia int_a sint_a sint_a_b avdd dvdd vss ilogate_levelup
xlu_ib int_b sint_b sint_b_b avdd dvdd vss ilogate_levelup
xlu_ra rst_a srst_a srst_a_b avdd dvdd vss ilogate_levelup
xlu_rb rst_b srst_b srst_b_b avdd dvdd vss ilogate_levelup
xlu_sel sel_a ssel ssel_b avdd dvdd vss ilogate_levelup
xlu_stb strobe sstb sstb_b avdd dvdd vss ilogate_levelup
* Each FDA output (integrator port fo_p / fo_n) joins its output node (out_p / out_n) here; the
* stability bench opens these wires as its loop break.
rwa_p fa_p a_p 1 ; wire resistance estimate, also the stability bench's loop break
rwa_n fa_n a_n 1 ; wire resistance estimate, also the stability bench's loop break
rwb_p fb_p b_p 1 ; wire resistance estimate, also the stability bench's loop break
rwb_n fb_n b_n 1 ; wire resistance estimate, also the stability bench's loop break
* Preamp outputs run to both integrators (about 150 um of metal each way).
cw_pre_p pre_p vss 40f ; wire load estimate
cw_pre_n pre_n vss 40f ; wire load estimate
* Integrator outputs to the mux (about 80 um).
cw_a_p a_p vss 20f ; wire load estimate
cw_a_n a_n vss 20f ; wire load estimate
cw_b_p b_p vss 20f ; wire load estimate
cw_b_n b_n vss 20f ; wire load estimate
* Mux to comparator (about 50 um).
cw_m_p m_p vss 15f ; wire load estimate
cw_m_n m_n vss 15f ; wire load estimate
* Bias lines and references across the block (about 200 um each).
cw_vcm vcm vss 50f ; wire load estimate
cw_vcasc vcasc vss 30f ; wire load estimate
cw_ibp ibp vss 30f ; wire load estimate
cw_ibi_a ibi_a vss 30f ; wire load estimate
cw_ibi_b ibi_b vss 30f ; wire load estimate
cw_ibc ibc vss 30f ; wire load estimate
* Input pins to the terminations and the pair (about 50 um; the bond pad is the bench's).
cw_in_p in_p vss 30f ; wire load estimate
cw_in_n in_n vss 30f ; wire load estimate
* Level-up outputs to their switches (about 100 um each).
cw_sint_a sint_a vss 20f ; wire load estimate
cw_sint_a_b sint_a_b vss 20f ; wire load estimate
cw_sint_b sint_b vss 20f ; wire load estimate
cw_sint_b_b sint_b_b vss 20f ; wire load estimate
cw_srst_a srst_a vss 20f ; wire load estimate
cw_srst_a_b srst_a_b vss 20f ; wire load estimate
cw_srst_b srst_b vss 20f ; wire load estimate
cw_srst_b_b srst_b_b vss 20f ; wire load estimate
cw_ssel ssel vss 20f ; wire load estimate
cw_ssel_b ssel_b vss 20f ; wire load estimate
cw_sstb sstb vss 20f ; wire load estimate
cw_sstb_b sstb_b vss 20f ; wire load estimate
cw_dec dec vss 10f ; wire load estimate
.ends ilogate_core
