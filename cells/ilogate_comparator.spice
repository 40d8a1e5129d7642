* ilogate_comparator: strobed comparator of (in_p - in_n) against (th_p - th_n), SR-held 1.2 V output
*
* Ports: in_p in_n th_p th_n strobe strobe_b dec ibc avdd dvdd vss
*   in_p/in_n : signal (mux outputs), CM vcm (1.67-2.53 V), each 0.95-3.25 V, V_d -0.2..+1.2 V
*   th_p/th_n : threshold from the bench through 1 kohm each; stated threshold CM 1.70 to 1.85 V,
*               th_p - th_n from -0.2 to 1.1 V. Only npn base current flows in (I_T/beta, < 0.2 uA
*               a pin, set by the threshold alone); the signal's mux steps move no threshold-pair
*               node (fixed collector levels, clamped stage-1 output), so the pins see < 1 uA at
*               any time (review C2)
*   strobe    : 0/avdd line (ilogate_levelup y); rising edge = decide
*   strobe_b  : complement line; not used (only its wire load)
*   dec       : 0 / dvdd; 1 when (in_p - in_n) > (th_p - th_n); set on the rising edge of strobe,
*               held by an SR latch until the next rising edge (strobe falling does not move it, R6)
*   ibc       : 10 uA sourced by ilogate_bias into the reference xmb here (node ~1.7 to 1.9 V)
*   avdd 3.0-3.6 V, dvdd 1.08-1.32 V, vss 0
*
* Subtraction (reviews R2, C2, V2): two identical emitter-degenerated npn pairs, one on the signal,
*   one on the threshold, whose collector currents are summed crosswise (o_a: signal p + threshold
*   n, o_b: signal n + threshold p). At V_d = V_th both pairs carry the same currents, so the trip
*   point does not hang on their nonlinearity; each pair stays unsaturated past 1.1 V
*   (I_T R_E/2 = 75 uA x 16.25 k = 1.2 V). The pairs' different CMs (vcm against the threshold CM)
*   are made harmless by long degenerated tails and cascoded folds.
* Settling after the mux step (the channel switches the comparator from the other path, in reset at
*   V_d ~ 0, to the held V_d one slot, 6.25 ns, before strobe): the first cut's collectors followed
*   their bases through pmos cascodes gated from emitter-resistor taps, so a 1.1 V step moved each
*   signal collector by ~0.3 V (charge taken from o), the stage-1 output swung +-0.4 V, drove the
*   threshold-side cascodes into triode (dragging the threshold collectors, whose C_bc then pulled
*   ~6 uA from the threshold pins) and saturated stage 2: 8.8 mV trip error at ss_hot. Now:
*   - every pmos cascode gate sits on a fixed level above its own pair's tail (gp_*: p sides, gn_*:
*     n sides, from a 5 uA rppd string into the tail; the signal pair's decoupled to its tail, the
*     threshold pair's to vss), so no collector follows the differential input: c_p ~ E + 1.2 V,
*     c_n ~ E + 0.85 V (E the pair's emitter CM), which keeps V_BC <= 0.3 V where decisions are made
*     (V_d = V_th in -0.2..1.1 V) and V_CE <= 1.5 V at any V_d, V_th at every corner in DC. The p/n
*     asymmetry of V_CE (Early) is the same in both pairs at the trip, so it cancels. Not covered
*     (doc/failures.md F22, F22b): the common-mode step of ~0.3 V that the integrator leaving reset
*     puts on the mux output at each mux switch, which the fixed levels do not follow (signal pair
*     n side V_BC ~0.45 V for ~0.1 ns at ff_cold);
*   - anti-parallel Schottky diodes (kit schottky_nbl1) clamp o_a - o_b to ~ +-0.3 V: the cascodes
*     stay saturated and stage 2 recovers from a bounded state; at the trip they carry nothing;
*   - the stage-1 loads are rppd in four series segments (their area sets the offset, the top segment
*     alone loads o), stage 2 runs at twice the current
*     (10 k loads), and the fold-cascode gate line vbpc carries a 0.68 pF decoupling capacitor
*     (the collector steps kicked it and, through the folds, o).
* Bias: two reference loops set the tail gate line gl and the fold gate line vbp. Each is a
*   reference (xmb sinking ibc, xmpd sourcing xmpb's 10 uA) whose gate is driven by a
*   source-follower helper (xmh, xmph) from the reference's drain (ibc, vbpd). The helper drives
*   only the reference's own gate (g0, vbp0: 2 and 0.6 pF); a matched copy of it at four times its
*   current (xmhg, xmpg, each with its own bleed) drives the line, so the line (~37 pF of tails on
*   gl, ~23 pF of folds and level sources on vbp) is outside the loop. The reference's drain carries
*   the loop's dominant pole (xcb 2 pF, xcpb 1 pF, both to vss), the helper's output the second
*   (bleed ~5 uA): phase margin 67 to 73 deg (gl loop) and 65 to 69 deg (vbp loop) at the four
*   corners (comparator_bias bench). The lines follow their reference gates through the copies'
*   ~0.35 and 0.5 mS, with time constants of ~70 to 75 ns. At power-up ibc and vbpd rise from vss,
*   so gl comes up from below and vbp stays below its level (the folds run high) until the vbp loop
*   has settled, then rises to it through its bleed; gl and vbp are within 1 mV of their operating
*   point 1 us after a 1 us supply ramp (same bench).
* Stage 2: degenerated npn pair (6 instances a side) with nmos cascodes (gate = replica of its own
*   emitter + V_BE + V_GS) and rppd loads, gain ~6. Latch: sg13_hv StrongARM clocked by strobe, hv
*   inverters, hv nmos set/reset pull-downs into an lv cross-coupled latch on dvdd (SR hold), lv
*   output inverter.
* Self-heating: every npn here is Nx=1 at <= 15 uA and <= 1.5 V (<= 25 uW: under 0.3 K with the
*   kit's rth of 11 kK/W), so selft=0 leaves the kit's thermal node out (doc/failures.md F13).
* Quiescent current from avdd: ~0.52 mA at tt (4 x 86 uA folds, ~100 uA stage 2, 2 x 5 uA level
*   strings, ~70 uA bias, helpers and replicas, 40 of it the two line drivers; ibc's 10 uA not
*   included); latch dynamic only.

.subckt ilogate_comparator in_p in_n th_p th_n strobe strobe_b dec ibc avdd dvdd vss
* --- bias, nmos side: the ibc reference loop (xmb, helper xmh on xmb's own gate g0) and a matched copy
*     of the helper (xmhg) that drives the tail gate line gl (~37 pF) outside the loop ---
xmb ibc g0 sb vss sg13_hv_nmos w=60u l=12u ng=6 ; ibc reference (loop closed through xmh), 10 uA; unit of the stage-1 tails
xrsb sb vss vss rppd w=1u l=20u ; reference degeneration 5.2 k (52 mV at 10 uA), as the tails' 650 ohm at 80 uA
rwh ibc ibh 1 ; wire resistance estimate, also the comparator_bias bench's loop break
xmh avdd ibh g0 vss sg13_hv_nmos w=16u l=2u ; loop helper: drives xmb's gate (~2 pF) only, so the loop's second pole sits at ~9 MHz (~0.12 mS into ~2.2 pF), above its unity gain
xmhl g0 g0 vss vss sg13_hv_nmos w=5u l=3u ; helper bleed, ~5 uA: sets the helper's g_m, hence that second pole
xcb ibc vss cap_cmim w=36.5u l=36.5u ; 2 pF: dominant pole of the loop (unity gain ~2 MHz, phase margin >= 67 deg at every corner); to vss, so ibc rises from below at power-up
xmhg avdd ibh gl vss sg13_hv_nmos w=64u l=2u ng=4 ; line driver: four copies of xmh at four times its current (same V_GS, so gl = g0); ~0.5 mS into the tails' ~37 pF: gl follows g0 with ~75 ns, without a loop around it
xmhgl gl gl vss vss sg13_hv_nmos w=20u l=3u ng=4 ; line bleed, four copies of xmhl (~20 uA)
xmts t_s gl sts vss sg13_hv_nmos w=480u l=12u ng=48 ; signal-pair tail 80 uA (8 units); l=12u for r_o (trip error ~ tail V_DS); matched to xmtt
xrsts sts vss vss rppd w=8u l=20u ; tail degeneration 650 ohm (52 mV): r_o x2.5; matched to xrstt
xmtt t_t gl stt vss sg13_hv_nmos w=480u l=12u ng=48 ; threshold-pair tail, identical to xmts
xrstt stt vss vss rppd w=8u l=20u ; matched to xrsts
xmt2 e2 gl vss vss sg13_hv_nmos w=128u l=4u ng=16 ; stage-2 tail ~100 uA (16 units at l=4u): twice the first cut for a 10 k load; Vdsat ~0.15 V, under e2's lowest level (0.2 V)
xmpb vbpd gl spb vss sg13_hv_nmos w=60u l=12u ng=6 ; 10 uA into the pmos reference
xrspb spb vss vss rppd w=1u l=20u ; as xrsb
* --- bias, pmos side: the fold reference loop (xmpd, helper xmph on xmpd's own gate vbp0) and a matched
*     copy of the helper (xmpg) that drives the fold gate line vbp (~23 pF) outside the loop ---
xmpd vbpd vbp0 avdd avdd sg13_hv_pmos w=26u l=7u ; pmos reference, 10 uA (loop closed through xmph); folds are 8.6x
rwph vbpd vbph 1 ; wire resistance estimate, also the comparator_bias bench's loop break
xmph vss vbph vbp0 vbp0 sg13_hv_pmos w=16u l=2u ; loop helper: drives xmpd's gate (~0.6 pF) only, so the loop's second pole sits at ~14 MHz (~0.09 mS into ~1 pF), above its unity gain
xmphl vbp0 vbp0 avdd avdd sg13_hv_pmos w=13u l=7u ; helper bleed, half of xmpd (~5 uA)
xcpb vbpd vss cap_cmim w=26u l=26u ; 1 pF: dominant pole of the loop (unity gain ~3 MHz, phase margin >= 65 deg at every corner); to vss, so vbpd rises from below at power-up
xmpg vss vbph vbp vbp sg13_hv_pmos w=64u l=2u ng=4 ; line driver: four copies of xmph at four times its current (vbp = vbp0); ~0.35 mS into the folds' ~23 pF: vbp follows vbp0 with ~70 ns
xmpgl vbp vbp avdd avdd sg13_hv_pmos w=52u l=7u ng=4 ; line bleed, four copies of xmphl (~20 uA)
xmpr vgc2 vbp avdd avdd sg13_hv_pmos w=13u l=7u ; 5 uA into the stage-2 cascode replica
xmpc vbpc vbpc avdd avdd sg13_hv_pmos w=3.6u l=2.5u ; fold-cascode gate ~avdd - 1.45 V at 5 uA: fold V_SD 0.5-0.6 V at every corner, cascodes saturated up to c_p ~2.4 V at avdd 3.0 V
xmpcn vbpc gl vss vss sg13_hv_nmos w=30u l=12u ng=3 ; 5 uA (half unit) into xmpc
* --- stage 1: signal pair, R_E/2 = 16.25 k a side (75 uA x R_E/2 = 1.2 V: linear past 1.1 V) ---
xqsp1 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal pair p side, 1 of 8 separate instances (2.6 mV V_BE sigma each); matched to xqsn*, xqtp*, xqtn*
xqsp2 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp3 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp4 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp5 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp6 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp7 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsp8 c_sp in_p e_sp vss npn13G2 Nx=1 selft=0 ; signal p side
xqsn1 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal pair n side, 1 of 8; matched to xqsp*
xqsn2 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn3 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn4 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn5 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn6 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn7 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xqsn8 c_sn in_n e_sn vss npn13G2 Nx=1 selft=0 ; signal n side
xresp e_sp t_s vss rppd w=3.4u l=212.5u ; R_E/2 = 16.25 k; 722 um2 a side for ~0.06% matching; matched to xresn, xretp, xretn
xresn e_sn t_s vss rppd w=3.4u l=212.5u ; matched to xresp
* --- stage 1: threshold pair, identical ---
xqtp1 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold pair p side, 1 of 8; identical to the signal pair
xqtp2 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp3 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp4 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp5 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp6 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp7 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtp8 c_tp th_p e_tp vss npn13G2 Nx=1 selft=0 ; threshold p side
xqtn1 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold pair n side, 1 of 8; matched to xqtp*
xqtn2 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn3 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn4 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn5 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn6 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn7 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xqtn8 c_tn th_n e_tn vss npn13G2 Nx=1 selft=0 ; threshold n side
xretp e_tp t_t vss rppd w=3.4u l=212.5u ; matched to xresp
xretn e_tn t_t vss rppd w=3.4u l=212.5u ; matched to xresp
* --- stage 1 folds: pmos source 86 uA into each collector, pmos cascode (gate on a fixed level) to the sum ---
xmfsp f_sp vbp avdd avdd sg13_hv_pmos w=224u l=7u ng=16 ; fold 86 uA > 0.9 I_T at V_d 1.1 V; 1570 um2: ~0.05% sigma; matched to xmfsn, xmftp, xmftn
xmgsp c_sp vbpc f_sp f_sp sg13_hv_pmos w=32u l=0.45u ng=2 ; fold cascode: c_sp sees 20 fF, not the fold's 250 fF (slew at 14 uA); fold V_SD fixed
xmfsn f_sn vbp avdd avdd sg13_hv_pmos w=224u l=7u ng=16 ; matched to xmfsp
xmgsn c_sn vbpc f_sn f_sn sg13_hv_pmos w=32u l=0.45u ng=2 ; fold cascode: c_sn sees 20 fF, not the fold's 250 fF (slew at 14 uA); fold V_SD fixed; matched to xmgsp
xmftp f_tp vbp avdd avdd sg13_hv_pmos w=224u l=7u ng=16 ; matched to xmfsp
xmgtp c_tp vbpc f_tp f_tp sg13_hv_pmos w=32u l=0.45u ng=2 ; fold cascode: c_tp sees 20 fF, not the fold's 250 fF (slew at 14 uA); fold V_SD fixed; matched to xmgsp
xmftn f_tn vbp avdd avdd sg13_hv_pmos w=224u l=7u ng=16 ; matched to xmfsp
xmgtn c_tn vbpc f_tn f_tn sg13_hv_pmos w=32u l=0.45u ng=2 ; fold cascode: c_tn sees 20 fF, not the fold's 250 fF (slew at 14 uA); fold V_SD fixed; matched to xmgsp
xmcsp o_a gp_s c_sp c_sp sg13_hv_pmos w=48u l=0.8u ng=3 ; cascode, own well: c_sp = gp_s + |V_GS|, fixed; wide so |V_GS| moves < 0.1 V between 10 and 84 uA; matched to the other three
xmcsn o_b gn_s c_sn c_sn sg13_hv_pmos w=48u l=0.8u ng=3 ; matched to xmcsp
xmctp o_b gp_t c_tp c_tp sg13_hv_pmos w=48u l=0.8u ng=3 ; matched to xmcsp
xmctn o_a gn_t c_tn c_tn sg13_hv_pmos w=48u l=0.8u ng=3 ; matched to xmcsp
xrla1 o_a o_a1 vss rppd w=3u l=35.3u ; load 12.3 k (o ~1.2 V at 92 uA) as four 3u x 35.3u segments in series, 426 um2 in all (x6.2) for the offset budget: the kit's rppd mismatch (0.22% sigma at the first cut's 1.2u x 57u, 0.077% now) times o's 1.14 V over stage 1's gain of ~0.76 was 5.3 of the comparator's 6.5 mV sigma (dev runs with mismatch only in these two, 30 seeds); segments, because the kit lumps half of each resistor's capacitance at each end: one 3u x 142u put ~18 fF more on o and 3.4 mV of trip error at ss_cold (0.5 before); in four, o carries one eighth of it and the rest sits down the string (1.5 mV at ss_cold); matched to xrlb1
xrla2 o_a1 o_a2 vss rppd w=3u l=35.3u ; load segment 2 of 4; matched to xrlb2
xrla3 o_a2 o_a3 vss rppd w=3u l=35.3u ; load segment 3 of 4; matched to xrlb3
xrla4 o_a3 vss vss rppd w=3u l=35.3u ; load segment 4 of 4; matched to xrlb4
xrlb1 o_b o_b1 vss rppd w=3u l=35.3u ; as xrla1 (four segments, 426 um2 for the offset budget); matched to xrla1
xrlb2 o_b1 o_b2 vss rppd w=3u l=35.3u ; matched to xrla2
xrlb3 o_b2 o_b3 vss rppd w=3u l=35.3u ; matched to xrla3
xrlb4 o_b3 vss vss rppd w=3u l=35.3u ; matched to xrla4
cw_o_a o_a vss 10f ; wire load estimate
cw_o_b o_b vss 10f ; wire load estimate
* --- stage 2: degenerated npn pair (its C_be loads o: /4 by degeneration), nmos cascodes, rppd loads ---
xq2a1 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side, 1 of 6 (1.5 mV pair offset at o, /A1 0.7; 6 x 7 fF of C_be is what o can slew); matched to xq2b*
xq2a2 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side
xq2a3 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side
xq2a4 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side
xq2a5 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side
xq2a6 c2a o_a e2a vss npn13G2 Nx=1 selft=0 ; stage 2 a side
xq2b1 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side, 1 of 6; matched to xq2a*
xq2b2 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side
xq2b3 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side
xq2b4 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side
xq2b5 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side
xq2b6 c2b o_b e2b vss npn13G2 Nx=1 selft=0 ; stage 2 b side
xre2a e2a e2 vss rppd w=2u l=9u ; degeneration 1.17 k at 45 uA (g_m R 2): halves the C_be that o drives; matched to xre2b
xre2b e2b e2 vss rppd w=2u l=9u ; matched to xre2a
xmc2a pa vgc2 c2a vss sg13_hv_nmos w=20u l=0.45u ; cascode 45 uA; 20u so that c2a drops < 0.15 V when one side takes all 90 uA (10u: 0.23 V, V_BC 0.41 V at ff_cold, F22b); matched to xmc2b
xmc2b pb vgc2 c2b vss sg13_hv_nmos w=20u l=0.45u ; matched to xmc2a
xmr2 vgc2 vgc2 r2 vss sg13_hv_nmos w=1u l=1.3u ; replica at 5 uA, 6x the density of xmc2a/b: its V_GS is ~0.2 V above theirs, so c2 ~ o CM + 0.1 V (V_BC -0.1 V balanced, <= 0.05 V with o clamped in DC; V_CE <= 1.3 V in DC, 1.49 V at most in the channel bench at ff_cold; F22b)
xqr2 r2 r2 e2 vss npn13G2 Nx=1 selft=0 ; replica V_BE: r2 = e2 + V_BE ~ o CM - 80 mV
xrca avdd pa vss rppd w=2u l=77u ; load 10 k: 0.45 V drop, gain 10k/(1.17k + 1/g_m) ~ 6, pole at pa twice as fast as 20 k; matched to xrcb
xrcb avdd pb vss rppd w=2u l=77u ; matched to xrca
cw_pa pa vss 10f ; wire load estimate
cw_pb pb vss 10f ; wire load estimate
* --- StrongARM latch on avdd, evaluates while strobe is high (sa_n falls when pa > pb, i.e. V_d > V_th) ---
xsat sat strobe vss vss sg13_hv_nmos w=1u l=1u ; clocked tail, weak on purpose: limits the latch current so the input pair runs at low overdrive (offset), ~0.2 mA peak
xs1 d1 pa sat vss sg13_hv_nmos w=8u l=0.8u ; input pair 8u/0.8u (2.5 mV sigma each); matched to xs2
xs2 d2 pb sat vss sg13_hv_nmos w=8u l=0.8u ; matched to xs1
xs3 sa_n sa_p d1 vss sg13_hv_nmos w=4u l=0.6u ; cross-coupled nmos; matched to xs4
xs4 sa_p sa_n d2 vss sg13_hv_nmos w=4u l=0.6u ; matched to xs3
xs5 sa_n sa_p avdd avdd sg13_hv_pmos w=4u l=0.6u ; cross-coupled pmos; matched to xs6
xs6 sa_p sa_n avdd avdd sg13_hv_pmos w=4u l=0.6u ; matched to xs5
xs7 sa_n strobe avdd avdd sg13_hv_pmos w=1u l=0.45u ; precharge while strobe low; matched to xs8
xs8 sa_p strobe avdd avdd sg13_hv_pmos w=1u l=0.45u ; matched to xs7
xs9 d1 strobe avdd avdd sg13_hv_pmos w=1u l=0.45u ; precharge of the pair drains (no memory); matched to xs10
xs10 d2 strobe avdd avdd sg13_hv_pmos w=1u l=0.45u ; matched to xs9
cw_sa_n sa_n vss 3f ; wire load estimate
cw_sa_p sa_p vss 3f ; wire load estimate
* --- hv inverters on avdd: set/reset pulses, 0 while precharged; skewed low so the common dip does not fire ---
xisn set sa_n vss vss sg13_hv_nmos w=2u l=0.45u ; strong nmos: output stays 0 until sa_n falls well below mid-rail; matched to xirn
xisp set sa_n avdd avdd sg13_hv_pmos w=1u l=0.45u ; weak pmos (threshold ~1 V); matched to xirp
xirn rst sa_p vss vss sg13_hv_nmos w=2u l=0.45u ; matched to xisn
xirp rst sa_p avdd avdd sg13_hv_pmos w=1u l=0.45u ; matched to xisp
* --- SR latch on dvdd: lv cross-coupled inverters, hv nmos pull-downs (gates at avdd, drains <= dvdd) ---
xlsn qb set vss vss sg13_hv_nmos w=1u l=0.45u ; set: pulls qb low (q high); Vgs = avdd beats the lv pmos
xlrn q rst vss vss sg13_hv_nmos w=1u l=0.45u ; reset: pulls q low
xl1n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ; latch inverter q = not qb
xl1p q qb dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ; weak pull-up so the hv nmos wins
xl2n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ; latch inverter qb = not q
xl2p qb q dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ; weak pull-up so the hv nmos wins
xldn qd q vss vss sg13_lv_nmos w=0.3u l=0.13u ; dummy load on q, balances the output inverter on qb
xldp qd q dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ; dummy
* --- output inverter: dec = not qb = q ---
xon dec qb vss vss sg13_lv_nmos w=1u l=0.13u ; drives a std-cell flop input + wire (~20 fF)
xop dec qb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; 2x nmos
cw_dec dec vss 10f ; wire load estimate
cw_strobe_b strobe_b vss 5f ; wire load estimate (unused line)
xda1 o_a o_b vss schottky_nbl1 Nx=1 ; clamp o_a - o_b at ~ +0.3 V (32 uA): keeps the cascodes saturated and stage 2 recoverable after a 1.1 V mux step; 0 V across at the trip; matched to xda2
xda2 o_b o_a vss schottky_nbl1 Nx=1 ; clamp at ~ -0.3 V; matched to xda1
* --- collector levels: per pair a 5 uA string from the fold line into its tail; the signal pair's decoupled to its tail, the threshold pair's to vss ---
xmis gp_s vbp avdd avdd sg13_hv_pmos w=13u l=7u ; 5 uA (half the 26u reference) into the signal pair's level string; matched to xmit
xr1s gp_s gn_s vss rppd w=1u l=385u ; 100 k: p-side cascode gate 0.5 V above the n side's, gp_s where it was (c_p at V_d = -0.2 stays <= 1.42 V above e_sp at ss_cold); matched to xr1t
xr2s gn_s t_s vss rppd w=1u l=322u ; 84 k: n-side cascode gate 0.42 V above the tail, c_n ~ E + 0.85 V: 0.12 V more V_CE for the n side at V_d = 0 and -0.2 (ff_cold V_BC 0.32 -> 0.22), V_CE <= 1.47 V with the n side off at ss_cold (doc/failures.md F22b); matched to xr2t
xcps gp_s t_s cap_cmim w=18u l=18u ; 0.49 pF: holds gp_s against the cascodes' C_gs/C_gd kicks (the string is 100 k); matched to xcpt
xcns gn_s t_s cap_cmim w=18u l=18u ; 0.49 pF, as xcps; matched to xcnt
xmit gp_t vbp avdd avdd sg13_hv_pmos w=13u l=7u ; 5 uA into the threshold pair's string; matched to xmis
xr1t gp_t gn_t vss rppd w=1u l=385u ; matched to xr1s
xr2t gn_t t_t vss rppd w=1u l=322u ; matched to xr2s
xcpt gp_t vss cap_cmim w=18u l=18u ; 0.49 pF to vss, not to the tail: the threshold pair's tail is static, and a kick of o through the cascodes' C_gd (latch reset at the strobe's fall) then stays off t_t and the threshold bases (1.87 uA at a pin at ff_cold_wcs with it on t_t, F22b); size matched to xcps
xcnt gn_t vss cap_cmim w=18u l=18u ; as xcpt; size matched to xcns
xcpc vbpc avdd cap_cmim w=26u l=26u ; 1 pF: the fold-cascode gate line (5 uA, ~30 k) held against the collectors' kicks through C_gd
.ends ilogate_comparator
