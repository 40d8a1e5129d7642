* ilogate_integrator: gated differential integrator (R_in, S_int, C_f, S_rst, S_eq) around a
* two-stage folded-cascode Miller FDA with an npn input pair
*
* Ports: in_p in_n out_p out_n fo_p fo_n vcm int int_b rst rst_b ibi avdd vss
*   in_p/in_n   far ends of R_in, driven by the preamp outputs pre_p/pre_n (CM = vcm, R_L = 600 ohm)
*   out_p/out_n integrator outputs, CM = vcm: C_f, S_rst, S_eq, CM-sense rppd and caps
*   fo_p/fo_n   the FDA outputs (xfda's fop/fon: second stage and C_c), a separate net in this block; the
*               level above joins fo_p to out_p and fo_n to out_n (ilogate_core: through its 1 ohm wire
*               estimate, which the stability bench opens as its loop break)
*   vcm         CM reference from ilogate_bias (gate load only, no DC current)
*   int/int_b   3.3 V complementary: int high = S_int closed (integrate)
*   rst/rst_b   3.3 V complementary: rst high = S_rst, S_eq, S_x closed (reset)
*   ibi         10 uA sourced by ilogate_bias into this block's own nmos diode
*   avdd, vss   3.0-3.6 V analog supply, ground
* Polarity: V(out_p) - V(out_n) rises while current flows from in_p into R_in.
*   in_p -> R_in -> S_int -> vg_p; C_f from vg_p to out_n; FDA + input vs_p; mirror image for in_n.
* Drawn (layout/ilogate_integrator.py): no wire-load estimates; fo_p / fo_n and out_p / out_n are separate nets,
*   each labelled as a port (fo_ next to out_), joined only at the level above (the 1 ohm loop-break resistors
*   rw_p / rw_n, ideal elements that LVS refuses, live in ilogate_core, not here).
*
* FDA (xfda): npn pair (32 + 32 instances, 0.2 mA a side) with hv nmos cascodes whose gate is avdd (the npn
*   collector sits at avdd - V_GS(body) = vcm + 0.04..0.23 V: V_BC <= 0 at DC at every corner), folded into
*   CM-controlled hv pmos sources (0.4 mA a side) and hv pmos cascodes down to long-l nmos loads (x_p/x_n);
*   nmos common-source second stage with fixed pmos loads (0.6 mA a side); Miller C_c + R_z per side.
*   CMFB: a degenerated nmos pair compares cms with vcm and sets the fold currents; with the outputs low the
*   fold is off, x falls, the second stage pulls the outputs (and, in reset, VG) up: no state with the pair
*   off (R5). Pair tail, loads, CMFB tails and second stage run from an internal Delta-V_BE/R cell (constant
*   g_m x R_rppd), so eps = C_c/(g_m1 (R_L+R_in) C_f) is flat over T and rppd corner.
* Kelvin sense: the FDA inputs (vs_p/vs_n = npn bases) see ri_ (R_in end) through S_a while integrating and
*   vg_ through S_b otherwise, so S_int's R_on (which moves 3x over corners) drops out of the gain.
* Reset: S_rst across each C_f, S_eq across the outputs and S_x across x_p/x_n (all on rst/rst_b): C_f and
*   C_c lose their differential charge through switches, nothing slews, and the reset-state diff loop has
*   ~8 dB of gain (PM > 95 deg) without touching C_c: the integrating GBW is kept.
* Quiescent current from avdd: 2.28 mA at tt (fold 0.8, second stage 1.2, CMFB 0.16, bias 0.07).
* Self-heating: every npn here is Nx=1 at <= 13 uA (<= 20 uW: under 0.25 K with the kit's rth of
*   11 kK/W), so selft=0 leaves the kit's thermal node out; with it, ngspice's first Newton steps
*   hit the model's temperature-limiting NaN on some mismatch samples (doc/failures.md F13).
* Probe nodes: colp/coln (npn collectors), vs_p/vs_n (bases), e (emitters), vg_p/vg_n, fo_p/fo_n (FDA outputs),
*   out_p/out_n: integrator-level nets, the same names in the schematic and the flat extracted netlist;
*   xfda.x_p/x_n, xfda.f_p/f_n (extracted: xfda_x_p ...).

.subckt ilogate_integrator_fda inp inn fop fon cms vcm rst ibi avdd vss colp coln e
* --- bias: 10 uA from ibi into our own diode; unit nmos finger w=2u l=2u = 10 uA
xmbd   ibi ibi vss vss sg13_hv_nmos w=2u l=2u ; ibi diode, 10 uA: reference of the vcp replica and of the PTAT start-up trickle
* --- constant-g_m bias of the pair: Delta-V_BE/R cell (Q1 = 2 units, Q2 = 16 units, R rppd), 10 uA at tt,
*     I = V_T ln(8)/R: g_m x R_rppd flat over T and rppd corner, so the FDA's g_m1/C_c x (R_L+R_in) C_f (eps) stays flat.
*     hv nmos cascodes hold both collectors at ~V_BE (V_CE ~0.7 V); a ~0.5 uA trickle from ibi leaves no zero-current state.
xmp1   ptm ptg avdd avdd sg13_hv_pmos w=4u l=2u ; PTAT cell mirror, Q1 side, matched with xmp2
xmp2   ptg ptg avdd avdd sg13_hv_pmos w=4u l=2u ; PTAT cell mirror diode, Q2 side
xmp3   ipt ptg avdd avdd sg13_hv_pmos w=4u l=2u ; PTAT copy (10 uA at tt) into the tail diode
xmn1   ptm ptm ptb vss sg13_hv_nmos w=4u l=1u ; cascode diode over Q1: equal collector voltages, matched with xmn2
xmn2   ptg ptm ptc vss sg13_hv_nmos w=4u l=1u ; cascode over Q2 (its V_CE ~ V_BE, no npn above 1.5 V)
xqa1   ptb ptb vss vss npn13G2 Nx=1 selft=0 ; PTAT Q1 (2 units, separate instances)
xqa2   ptb ptb vss vss npn13G2 Nx=1 selft=0 ; PTAT Q1 (2 units, separate instances)
xqb01  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb02  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb03  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb04  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb05  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb06  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb07  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb08  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb09  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb10  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb11  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb12  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb13  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb14  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb15  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xqb16  ptc ptb pte vss npn13G2 Nx=1 selft=0 ; PTAT Q2 (16 units: ratio 8, separate instances average the area mismatch)
xrpt   pte vss vss rppd w=1u l=22.5u ; R = V_T ln 8 / 10 uA = 5.4 kohm (rppd: tail x R_rppd constant)
xmst   ptg ibi vss vss sg13_hv_nmos w=0.5u l=10u ; start-up trickle ~0.5 uA from ibi (no zero-current state)
xmnt   ipt ipt vss vss sg13_hv_nmos w=2u l=2u ; tail diode, one unit finger at the PTAT current
xmt    e   ipt vss vss sg13_hv_nmos w=80u l=2u ng=40 ; pair tail 400 uA at tt = 40 x the PTAT current
xml_p  x_p ipt vss vss sg13_hv_nmos w=40u l=2u ng=20 ; first-stage load 200 uA (20 units), long l: low gm/I for offset (0.65 mV sigma/path) and noise, matched with xml_n
xml_n  x_n ipt vss vss sg13_hv_nmos w=40u l=2u ng=20 ; first-stage load, matched with xml_p
xmpm   pb  ipt vss vss sg13_hv_nmos w=4u l=2u ng=2 ; 20 uA (2 units) into the pmos master diode: second-stage current tracks T/R too (g_m2 holds up hot)
xmpd   pb  pb  avdd avdd sg13_hv_pmos w=7u l=0.5u ; pmos master diode 20 uA (one 7u finger of the second-stage loads)
xmvr   vcp ibi vss vss sg13_hv_nmos w=2u l=2u ; 10 uA through the vcp replica
xrv    avdd vq vss rppd w=0.5u l=117u ; 60 kohm x 10 uA = 0.6 V: fold node f sits ~0.6 V under avdd (fold source saturated, npn cascode keeps >= 0.3 V V_DS)
xmvp   vcp vcp vq avdd sg13_hv_pmos w=1u l=0.45u ; pmos cascode replica at 10 uA (same density as xmpc at 0.2 mA): vcp = f - Vsg
* --- CMFB: degenerated nmos pair compares cms with vcm; the cms side feeds the fold master diode da,
*     so the fold currents (and the first-stage CM) follow the output CM; fold = 0 when the outputs sit low (R5)
xmcs1  s1  ipt vss vss sg13_hv_nmos w=16u l=2u ng=8 ; CMFB split tail 80 uA, cms side: da current sets the fold (da pole ~100 MHz)
xmcs2  s2  ipt vss vss sg13_hv_nmos w=16u l=2u ng=8 ; CMFB split tail, vcm side
xrcd   s1  s2  vss rppd w=1u l=6u ; CMFB degeneration ~1.6 kohm: CM unity 25-36 MHz, PM >= 68 deg, CM offset <= 65 mV
xmca   da  cms s1 vss sg13_hv_nmos w=4u l=1u ; CMFB sense side, matched with xmcb
xmcb   db  vcm s2 vss sg13_hv_nmos w=4u l=1u ; CMFB reference side (gate load on vcm only)
xmda   da  da avdd avdd sg13_hv_pmos w=7.2u l=0.5u ; fold master diode: width set so the CMFB pair balances at the nominal fold current (fold/da ~5.6, CLM)
xmdb   db  db avdd avdd sg13_hv_pmos w=7.2u l=0.5u ; dummy diode: symmetry of the CMFB pair
* --- fold current sources (CM-controlled), matched
xmf_p  f_p da avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; fold source 0.4 mA = pair 0.2 + load 0.2; l=0.5u keeps C(da) low for the CM loop (2.8 mV sigma/path of pedestal), matched with xmf_n
xmf_n  f_n da avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; fold source, matched with xmf_p
* --- npn cascodes, gate at avdd: npn collector = avdd - Vgs(body) = vcm + 0.04..0.23 V over corners (V_BC <= 0 at DC); no gate above avdd exists
xmnc_p f_p avdd colp vss sg13_hv_nmos w=120u l=0.45u ng=12 ; wide: Vgs (~1.0 V with body effect) as low as the c-node pole allows, matched with xmnc_n
xmnc_n f_n avdd coln vss sg13_hv_nmos w=120u l=0.45u ng=12 ; matched with xmnc_p
* --- input pair: 32 separate npn13G2 per side (no m=), 6.25 uA each
xqp01 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn01
xqp02 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn02
xqp03 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn03
xqp04 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn04
xqp05 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn05
xqp06 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn06
xqp07 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn07
xqp08 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn08
xqp09 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn09
xqp10 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn10
xqp11 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn11
xqp12 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn12
xqp13 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn13
xqp14 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn14
xqp15 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn15
xqp16 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn16
xqp17 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn17
xqp18 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn18
xqp19 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn19
xqp20 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn20
xqp21 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn21
xqp22 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn22
xqp23 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn23
xqp24 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn24
xqp25 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn25
xqp26 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn26
xqp27 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn27
xqp28 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn28
xqp29 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn29
xqp30 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn30
xqp31 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn31
xqp32 colp inp e vss npn13G2 Nx=1 selft=0 ; pair +, 1/32 of 0.2 mA, matched to xqn32
xqn01 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp01
xqn02 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp02
xqn03 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp03
xqn04 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp04
xqn05 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp05
xqn06 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp06
xqn07 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp07
xqn08 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp08
xqn09 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp09
xqn10 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp10
xqn11 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp11
xqn12 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp12
xqn13 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp13
xqn14 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp14
xqn15 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp15
xqn16 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp16
xqn17 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp17
xqn18 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp18
xqn19 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp19
xqn20 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp20
xqn21 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp21
xqn22 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp22
xqn23 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp23
xqn24 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp24
xqn25 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp25
xqn26 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp26
xqn27 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp27
xqn28 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp28
xqn29 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp29
xqn30 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp30
xqn31 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp31
xqn32 coln inn e vss npn13G2 Nx=1 selft=0 ; pair -, 1/32 of 0.2 mA, matched to xqp32
* --- pmos cascodes of the fold into the first-stage outputs x, matched
xmpc_p x_p vcp f_p avdd sg13_hv_pmos w=20u l=0.45u ng=2 ; 0.2 mA, sized with its replica xmvp (20:1), matched with xmpc_n
xmpc_n x_n vcp f_n avdd sg13_hv_pmos w=20u l=0.45u ng=2 ; matched with xmpc_p
xrxx   x_p x_n vss rppd w=1u l=300u ; differential load of stage 1 (~78 kohm): bounds the x swing in overload, DC gain kept (leak < 0.1%)
xmsx   x_p rst x_n vss sg13_hv_nmos w=4u l=0.45u ; S_x: shorts x_p/x_n in reset: C_c diff charge forced to zero, reset-state diff loop gain ~8 dB (PM > 95 deg)
* --- second stage: nmos common source, fixed pmos loads
xm2_p  fop x_p vss vss sg13_hv_nmos w=144u l=0.45u ng=32 ; 0.6 mA, g_m2 ~6 mS for the output pole, matched with xm2_n
xm2_n  fon x_n vss vss sg13_hv_nmos w=144u l=0.45u ng=32 ; matched with xm2_p
xm2l_p fop pb avdd avdd sg13_hv_pmos w=210u l=0.5u ng=30 ; 0.6 mA load = 30 x master, Vdsat ~0.25 V for the upper swing at ff_cold
xm2l_n fon pb avdd avdd sg13_hv_pmos w=210u l=0.5u ng=30 ; matched with xm2l_p
* --- Miller compensation with zero resistor, per side
xrz_p  x_p z_p vss rppd w=2u l=2u ; R_z ~0.3 kohm: LHP zero above the crossing (larger R_z makes a second crossing, F6)
xrz_n  x_n z_n vss rppd w=2u l=2u ; R_z, matched with xrz_p
xcc_p  fop z_p cap_cmim w=43.5u l=43.5u ; C_c 2.8 pF: GBW g_m1/C_c ~0.45 GHz, eps 6.9-8.6% and flat (constant g_m); 2.5 pF left 60.1 deg integrating at ff_cold on the extracted view, 2.8 pF 66 (doc/failures.md F27)
xcc_n  fon z_n cap_cmim w=43.5u l=43.5u ; C_c, matched with xcc_p
.ends ilogate_integrator_fda

.subckt ilogate_integrator in_p in_n out_p out_n fo_p fo_n vcm int int_b rst rst_b ibi avdd vss
* --- input resistors: the preamp's R_L unit (2.4k) twice in parallel = 1.2 kohm, so R_L/(R_L+R_in) tracks
xrin_p1 in_p ri_p vss rppd w=2u l=18.4u ; R_in = 2 x the preamp's R_L unit (2.4k) in parallel = 1.2 kohm: R_L/(R_L+R_in) = 1/3 at every rppd corner
xrin_p2 in_p ri_p vss rppd w=2u l=18.4u ; R_in = 2 x the preamp's R_L unit (2.4k) in parallel = 1.2 kohm: R_L/(R_L+R_in) = 1/3 at every rppd corner
xrin_n1 in_n ri_n vss rppd w=2u l=18.4u ; R_in = 2 x the preamp's R_L unit (2.4k) in parallel = 1.2 kohm: R_L/(R_L+R_in) = 1/3 at every rppd corner
xrin_n2 in_n ri_n vss rppd w=2u l=18.4u ; R_in = 2 x the preamp's R_L unit (2.4k) in parallel = 1.2 kohm: R_L/(R_L+R_in) = 1/3 at every rppd corner
* --- S_int at the VG end of R_in (hv pmos: Vsg = vcm; the nmos of a TG would have Vgs ~1.2 V, Vt ~1.0 V)
xsi_pp ri_p int_b vg_p vcm sg13_hv_pmos w=30u l=0.45u ng=6 ; S_int: carries the window current; R_on inside the loop (Kelvin sense), so 30u suffices; n-well on vcm: no body effect (its turn-off meets the dummy's turn-on), vg_-side junction never forward
xsi_np ri_n int_b vg_n vcm sg13_hv_pmos w=30u l=0.45u ng=6 ; S_int: carries the window current; R_on inside the loop (Kelvin sense), so 30u suffices; n-well on vcm: no body effect (its turn-off meets the dummy's turn-on), vg_-side junction never forward
xsd_p  vg_p int vg_p vg_p sg13_hv_pmos w=30u l=0.45u ng=6 ; S_int dummy (gate int, source = drain = vg_, n-well on vg_): cancels S_int's channel charge at vg_ (hold-state CM, V_BC)
xsd_n  vg_n int vg_n vg_n sg13_hv_pmos w=30u l=0.45u ng=6 ; S_int dummy (gate int, source = drain = vg_, n-well on vg_): cancels S_int's channel charge at vg_ (hold-state CM, V_BC)
* --- Kelvin sense: the FDA input vs_ senses ri_ (the R_in end) while integrating and vg_ otherwise,
*     so S_int's R_on drops out of the gain; S_a and S_b switch in antiphase (their channel charges cancel at vs_)
xsa_p  ri_p int_b vs_p vcm sg13_hv_pmos w=60u l=0.45u ng=12 ; S_a: senses ri_ while integrating (no DC current); 60u: R_on x C(vs_) pole above ~2.5 GHz at ss_cold; n-well on vcm (no body effect; vs_-side junction never forward)
xsb_p  vg_p int   vs_p vs_p sg13_hv_pmos w=60u l=0.45u ng=12 ; S_b: senses vg_ in hold/reset; same size as S_a (their channel charges cancel at vs_); n-well on vs_ (vg_ - vs_ <= i R_on: never forward)
xsa_n  ri_n int_b vs_n vcm sg13_hv_pmos w=60u l=0.45u ng=12 ; S_a: senses ri_ while integrating (no DC current); 60u: R_on x C(vs_) pole above ~2.5 GHz at ss_cold; n-well on vcm (no body effect; vs_-side junction never forward)
xsb_n  vg_n int   vs_n vs_n sg13_hv_pmos w=60u l=0.45u ng=12 ; S_b: senses vg_ in hold/reset; same size as S_a (their channel charges cancel at vs_); n-well on vs_ (vg_ - vs_ <= i R_on: never forward)
* --- C_f = 3 pF from each VG to the opposite-polarity output
xcf_p  out_n vg_p cap_cmim w=44.72u l=44.72u ; C_f 3.0 pF, matched
xcf_n  out_p vg_n cap_cmim w=44.72u l=44.72u ; C_f 3.0 pF, matched with xcf_p
* --- S_rst across each C_f, S_eq across the outputs (hv TGs)
xsr_pn vg_p rst   out_n vss  sg13_hv_nmos w=20u l=0.45u ng=4 ; S_rst nmos (tau = R_on C_f < 1 ns at ss_hot)
xsr_pp vg_p rst_b out_n avdd sg13_hv_pmos w=40u l=0.45u ng=8 ; S_rst pmos: 40u keeps the reset tau short at ss_hot (20u left 1 mV residue)
xsr_nn vg_n rst   out_p vss  sg13_hv_nmos w=20u l=0.45u ng=4 ; S_rst nmos (tau = R_on C_f < 1 ns at ss_hot)
xsr_np vg_n rst_b out_p avdd sg13_hv_pmos w=40u l=0.45u ng=8 ; S_rst pmos: 40u keeps the reset tau short at ss_hot (20u left 1 mV residue)
xse_n  out_p rst   out_n vss  sg13_hv_nmos w=10u l=0.45u ng=2 ; S_eq nmos: outputs shorted in reset, so no slewing from an over-range output (residue)
xse_p  out_p rst_b out_n avdd sg13_hv_pmos w=20u l=0.45u ng=4 ; S_eq pmos
* --- FDA
xfda vs_p vs_n fo_p fo_n cms vcm rst ibi avdd vss colp coln e ilogate_integrator_fda ; the FDA (private subcircuit above); drives fo_p/fo_n, which the level above joins to out_p/out_n; colp/coln/e brought up as integrator-level probe nets
* --- resistive CM sense of the outputs (with feed-forward caps), matched
xrcs_p out_p cms vss rppd w=0.5u l=96u ; CM sense 49 kohm: light differential load on the outputs
xrcs_n out_n cms vss rppd w=0.5u l=96u ; CM sense, matched with xrcs_p
xccs_p out_p cms cap_cmim w=5u l=5u ; feed-forward: CM sense stays fast above 1/(2 pi R C)
xccs_n out_n cms cap_cmim w=5u l=5u ; matched with xccs_p
.ends ilogate_integrator
