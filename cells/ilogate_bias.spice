* ilogate_bias: iref mirrors (10 uA lines), preamp current = PTAT/R + V_BE/R (half the T slope of PTAT),
* vcm replica of the preamp load, vcasc tracking vrefin, stiff vrefin (flipped follower)
*
* Ports: iref ibp ibi_a ibi_b ibc vcm vcasc vrefin avdd vss
*   iref   : 10 uA from the bench flowing INTO this pin, sunk by a diode-connected hv nmos (~0.8 V).
*   ibi_a, ibi_b, ibc : 10 uA each (copies of iref), SOURCED from avdd by hv pmos mirror outputs into
*            the receiving block's own diode (node between 0.5 and 1.5 V).
*   ibp    : 42 uA at tt, SOURCED from avdd into the preamp's 4-finger diode (~0.8 V), sum of two parts
*            that both scale as 1/R_rppd (so I_C*R_L does not depend on the rppd corner):
*            PTAT/R, 20 uA at tt (47%): a Delta-V_BE/R cell whose R_P is made of the preamp's R_E unit;
*            V_BE/R, 22 uA at tt (53%): V_BE of an npn at a PTAT current (-1.1 mV/K) over R_C (rppd).
*            The drop I_C*R_L then rises ~0.12%/K instead of ~0.39%/K (-6%..+7% over -20..85 C instead of
*            -18%..+23%), which keeps avdd - vcm inside the integrators' 1.10-1.32 V window.
*            Price: g_m*R_E is no longer constant, so the preamp current gain R_T/(R_E + r_e + 1/g_m) moves
*            0.902 (ss_hot) to 0.979 (ff_cold), -4.1%/+4.0% around tt (0.941).
*            42 uA rather than 10 so that the 408-finger tail gate settles in ~150 ns.
*   vcm    : scaled replica of the preamp load, avdd - I_C*R_L: 17 R_L units (2.4k each, = 68 x R_L)
*            carrying I_C/68 from a copy of the preamp's diode finger and 3 tail fingers (fed by ibr = one
*            finger of each of ibp's two mirrors = ibp/4; drain held at tr ~ the preamp tail voltage), then
*            a pmos level shift (diode) and a matched pmos source follower (output ~300 ohm, sinks freely,
*            sources up to 120 uA).
*            avdd - vcm: 1.13 (ss_cold), 1.14 (ff_cold), 1.21 (tt), 1.28 (ff_hot), 1.29 V (ss_hot);
*            vcm 2.09 V at tt, 1.71 (ss_hot) to 2.46 V (ff_cold).
*   vcasc  : preamp cascode gate = vrefin + V_GS(cascode replica at equal density at tt, 40 uA) - 50 mV;
*            the preamp npn collectors then sit 45 to 90 mV below their bases (vrefin) at every corner.
*   vrefin : V_BE + PTAT (tracks the preamp pair's V_BE so that its tail sits at 0.27 to 0.41 V):
*            ~1.15 to 1.21 V over corners; flipped voltage follower (npn common base, cascoded, + hv pmos
*            shunt) with 400 pF cap_cmim decoupling behind a 6 ohm rppd (ESR zero); <= 10 ohm to 50 MHz;
*            sources ~3.5 mA; ~0.9 mA quiescent.
* Loop break for the stability bench: rwv (1 ohm, wire resistance estimate) between the FVF's
*   common-gate drain (y) and the shunt pmos gate (yg); a deck sets it to 1e12 and probes y/yg.
* Start-up: iref-derived trickles (xmst ~0.35 uA into ng, xmst2 ~1 uA into ng2) leave the PTAT cell no
*   zero-current state; no switching start-up, so `op` finds the one DC solution from scratch. Two
*   0.3 pF cap_cmim from avdd (xcst1/2) kick ng/ng2 during the supply ramp so that the cell starts then.
*   The V_BE/R cell is fed by a PTAT copy (never zero): its input node charges until the follower
*   conducts, so it has no zero-current state either.
* Self-heating: every Nx=1 npn here runs at <= 30 uA and ~1 V (<= 30 uW: under 0.35 K with the kit's
*   rth of 11 kK/W), so selft=0 leaves the kit's thermal node out; with it, the operating point with
*   vrefin sourcing 1 mA did not converge at ff_cold (doc/failures.md F13). xq1 (Nx=2, ~0.2 mW: ~1 K)
*   has it off too.
* Quiescent current (tt): about 1.2 mA from avdd (including ibp and the three 10 uA outputs).

.subckt ilogate_bias iref ibp ibi_a ibi_b ibc vcm vcasc vrefin avdd vss
* --- reference: iref diode and nmos mirror (unit finger w=5u l=1u) ---
xmir iref iref vss vss sg13_hv_nmos w=5u l=1u ; iref diode, one 5u finger (~9.2 uA after the bench's 1 Mohm at ~0.8 V)
xmn1 pd iref vss vss sg13_hv_nmos w=5u l=1u ; 1:1 sink feeding the pmos diode; matched to xmir
* --- pmos mirror of iref: diode pd, unit outputs w=7.8u l=2u (7.8/8: at V_SD ~2.5 V they give 10 uA from the ~9.2 uA iref) ---
xmpd pd pd avdd avdd sg13_hv_pmos w=8u l=2u ; pmos diode, L=2u for output resistance of the copies
xmp_ibi_a ibi_a pd avdd avdd sg13_hv_pmos w=7.8u l=2u ; 10 uA integrator A bias line; matched to the other unit outputs
xmp_ibi_b ibi_b pd avdd avdd sg13_hv_pmos w=7.8u l=2u ; 10 uA integrator B bias line; matched to the other unit outputs
xmp_ibc ibc pd avdd avdd sg13_hv_pmos w=7.8u l=2u ; 10 uA comparator bias line; matched to the other unit outputs
xmp_vcg vcg pd avdd avdd sg13_hv_pmos w=7.8u l=2u ; 10 uA replica cascode gate column (vcm replica); matched to the other unit outputs
xmp_if vcm pd avdd avdd sg13_hv_pmos w=93.6u l=2u ng=12 ; 12 units = 120 uA bias of the vcm follower (sources up to 120 uA into the load)
* --- constant-g_m (PTAT/R) cell: I = V_T ln(8) / R_P, R_P = 9 preamp R_E units -> g_m*R_E of the preamp fixed ---
xqa qa qa vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, unit side (1 x Nx=1, ~10 uA, diode: V_BC = 0, V_CE = V_BE)
xqb1 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 1/8 (separate instances for an 8:1 area ratio), diode
xqb2 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 2/8, diode
xqb3 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 3/8, diode
xqb4 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 4/8, diode
xqb5 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 5/8, diode
xqb6 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 6/8, diode
xqb7 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 7/8, diode
xqb8 qb qb vss vss npn13G2 Nx=1 selft=0 ; Delta-V_BE cell, 8x side 8/8, diode
xrp1 rb rp1 vss rppd w=1u l=2.12u ; R_P unit 1/9 = the preamp's 16*R_E unit (615 ohm, same heads): R_P/R_E fixed over corners
xrp2 rp1 rp2 vss rppd w=1u l=2.12u ; R_P unit 2/9, as xrp1
xrp3 rp2 rp3 vss rppd w=1u l=2.12u ; R_P unit 3/9, as xrp1
xrp4 rp3 rp4 vss rppd w=1u l=2.12u ; R_P unit 4/9, as xrp1
xrp5 rp4 rp5 vss rppd w=1u l=2.12u ; R_P unit 5/9, as xrp1
xrp6 rp5 rp6 vss rppd w=1u l=2.12u ; R_P unit 6/9, as xrp1
xrp7 rp6 rp7 vss rppd w=1u l=2.12u ; R_P unit 7/9, as xrp1
xrp8 rp7 rp8 vss rppd w=1u l=2.12u ; R_P unit 8/9, as xrp1
xrp9 rp8 qb vss rppd w=1u l=2.12u ; R_P unit 9/9, as xrp1: 5.5k carries the cell current (~10 uA) with Delta-V_BE = V_T ln 8 across it
xmna ng ng qa vss sg13_hv_nmos w=40u l=1u ng=4 ; level-matching pair, diode side (10 uA, weak inversion: high g_m keeps the cell's positive-feedback gain ~0.5 and its pg pole fast)
xmnb x ng rb vss sg13_hv_nmos w=40u l=1u ng=4 ; level-matching pair, mirror side (equal currents -> equal V_GS -> V_BE(qa) = V_BE(qb) + I R_P); matched to xmna
xmnac ng2 ng2 ngc vss sg13_hv_nmos w=40u l=1u ng=4 ; replica stack top: ng2 = V_BE + 2 V_GS, gate of the cascode xmnbc (own branch: keeps xmpa out of triode at avdd 3.0 V cold)
xmnc ngc ngc qc vss sg13_hv_nmos w=40u l=1u ng=4 ; replica stack: copy of xmna
xqc qc qc vss vss npn13G2 Nx=1 selft=0 ; replica stack: copy of xqa (diode)
xmp_c ng2 pg avdd avdd sg13_hv_pmos w=8u l=2u ; PTAT 10 uA into the replica stack (unit output)
xmnbc pg ng2 x vss sg13_hv_nmos w=40u l=1u ng=4 ; cascode of xmnb: holds its drain x at ng (ng2 - V_GS), so xmna and xmnb see equal V_DS (no DIBL offset, no avdd dependence); matched to xmnac
xmpa ng pg avdd avdd sg13_hv_pmos w=8u l=2u ; PTAT mirror output feeding the unit side; matched to xmpb (V_SD 1.3 V vs 1.1 V)
xmpb pg pg avdd avdd sg13_hv_pmos w=8u l=2u ; PTAT pmos diode (the cell's loop closes through it); 8u/2u like the iref mirror: small gate C on pg (cell settles in ~10 ns)
xmp_ibp ibp pg avdd avdd sg13_hv_pmos w=14.84u l=2u ng=4 ; PTAT/R part of ibp, 4 fingers of 3.71u = 20 uA at tt (47% of ibp: the weight that keeps avdd - vcm in 1.10-1.32 V); finger shared with xmp_ibr
xmp_ibpv ibp vbe_d avdd avdd sg13_hv_pmos w=16u l=2u ng=4 ; V_BE/R part of ibp, 4 fingers of 4u = 2 x the xmpv diode = 22 uA at tt; finger shared with xmpv and xmp_ibrv
xmp_ibr ibr pg avdd avdd sg13_hv_pmos w=3.71u l=2u ; PTAT/R part of ibr (vcm replica): one finger of xmp_ibp = 1/4 (same finger width, so the ratio holds over corners)
xmp_ibrv ibr vbe_d avdd avdd sg13_hv_pmos w=4u l=2u ; V_BE/R part of ibr: one finger of xmp_ibpv = 1/4
xmp_vbn vbn pg avdd avdd sg13_hv_pmos w=24u l=2u ng=3 ; PTAT/R 30 uA vrefin reference column (3 units): low source impedance for xq1's base current (vrefin load regulation); xqr's density tracks the preamp pair's
xmp_cg vch pd avdd avdd sg13_hv_pmos w=31.2u l=2u ng=4 ; 40 uA (4 iref units) into the vcasc replica: charges the ~2 pF of cascode gates in ~100 ns at start-up; off pg so the PTAT cell stays fast (density vs the PTAT cascodes moves V_GS by ~+-10 mV over corners)
xmst ng pd avdd avdd sg13_hv_pmos w=0.5u l=4u ; start-up trickle, ~0.35 uA (iref copy) into ng: no zero-current state, a unique DC solution (no switching start-up); raises I_P ~4% (+-0.7% over corners)
xmst2 ng2 pd avdd avdd sg13_hv_pmos w=0.8u l=2u ; start-up trickle, ~1 uA (iref copy) into the replica stack: powers the cascode gate ng2 before pg conducts
xcst1 avdd ng cap_cmim w=14u l=14u ; start-up kick, 0.3 pF: the supply ramp (3.3 V in 200 ns) pushes ~5 uA into ng, so the cell starts during the ramp; open at DC (no effect on the operating point)
xcst2 avdd ng2 cap_cmim w=14u l=14u ; start-up kick into ng2 with xcst1, 0.3 pF
* --- V_BE/R cell: I_F = V_BE(xqv)/R_C through the follower xmvf, mirrored by the xmpv diode x2 into ibp, x1/2 into ibr ---
*     loop: vbe_g -> follower -> xqv base -> xqv collector (through the cascode) -> vbe_g; xqv takes the PTAT feed.
xmp_vf vbe_g pg avdd avdd sg13_hv_pmos w=8u l=2u ; PTAT unit (10.5 uA at tt) into xqv's collector: density of xqc, so the cascode source sits at ~V_BE; never zero (no zero-current state)
xmvc vbe_g ngc vbe_c vss sg13_hv_nmos w=20u l=1u ng=2 ; cascode of xqv, gate at ngc (replica stack, V_BE + V_GS): xqv V_BC ~ +0.03 V, V_CE 0.62-0.76 V and never above ngc (< 1.5 V at power-up); 20u (not 40u): less C on vbe_g, faster start
xqv vbe_c vbe_b vss vss npn13G2 Nx=1 selft=0 ; V_BE source at the PTAT 10.5 uA (0.66-0.78 V over corners); unit npn like the PTAT cell's
xmvf vbe_d vbe_g vbe_b vss sg13_hv_nmos w=20u l=1u ng=2 ; follower: drives xqv's base and R_C, I_F = V_BE/R_C = 11 uA at tt; weak inversion keeps vbe_g (~V_BE + 0.87 V) low for xmp_vf's headroom at avdd 3.0 V
xrc vbe_b vss vss rppd w=1u l=257.6u ; R_C = 66 kohm (w=1u like R_P, so both parts follow the same rppd corner): I_F = 11 uA at tt; its length sets I_C = 2.00 mA at tt
xmpv vbe_d vbe_d avdd avdd sg13_hv_pmos w=8u l=2u ng=2 ; pmos diode of I_F, 2 fingers of 4u (the xmp_ibpv/xmp_ibrv finger)
xccv vbe_g vss cap_cmim w=15u l=15u ; 0.35 pF: dominant pole of the xqv/follower loop (PM >= 64 deg at every corner); to vss, as a cap to avdd kicked vbe_g up in the ramp and saturated xqv
* --- vrefin reference column (30 uA PTAT): vbn = vr + V_BE(xq1 copy); vr = er + V_BE; er = tr + 30u*R1; tr = 40u*R2 ---
xq1r vbn vbn vr vss npn13G2 Nx=1 selft=0 ; copy of xq1 (base drive of the FVF); 30 uA; diode (V_BC = 0)
xqr vr vr er vss npn13G2 Nx=1 selft=0 ; V_BE reference for vrefin (tracks the preamp pair's V_BE), 30 uA PTAT; diode
xrv1 er tr vss rppd w=1u l=16.7u ; R1 (4.37k at PTAT 30 uA): er - tr = the preamp's V_BE density steps + R_E*I_E (PTAT for a PTAT I_C; with the PTAT + V_BE ibp, tr is within 30 mV of the preamp tail)
xrv2 tr vss vss rppd w=1u l=30.7u ; R2 (7.95k, 40 uA: PTAT column + iref xma): tr = preamp tail voltage (~0.33 V, 0.28 to 0.39 over corners), copied by the vcm replica
* --- vcasc: cascode replica at equal density (1/50 of the 800u cascode at 40 uA PTAT), source at vrefin, minus delta ---
xmcd vcasc vch vrefin vss sg13_hv_nmos w=16u l=0.45u ng=2 ; cascode copy: 1/50 of xmcp (800u, 2 mA at tt) at 40 uA: equal density at tt; source at vrefin ~ the cascodes' (same body bias)
xrdl vch vcasc vss rppd w=2u l=9.4u ; delta = 40 uA x 1.25k: vcasc = vrefin + V_GS - 50 mV; the npn collectors sit 45-90 mV under the bases (V_BC <= 0.1 V) and the cascodes keep their headroom at ss_hot
* --- vcm replica ---
xmdr ibr ibr vss vss sg13_hv_nmos w=5u l=1u ; copy of one finger of the preamp's ibp diode (xmd, 4 x 5u at 40 uA), fed by a 1/4 PTAT copy: same density
xmrs s ibr vss vss sg13_hv_nmos w=15u l=1u ng=3 ; 3 fingers of the preamp's 408-finger tail: I_C/68 = 29.4 uA; drain held at tr (tail copy)
xma vcg vcg tr vss sg13_hv_nmos w=2u l=0.45u ; gate for xmcs: tr + V_GS (10 uA)
xmcs g vcg s vss sg13_hv_nmos w=5.9u l=0.45u ; cascode, density of xma (29.4 uA): holds xmrs drain at tr ~ preamp tail voltage
xrr1 avdd rr1 vss rppd w=2u l=18.4u ; R_L unit 1/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr2 rr1 rr2 vss rppd w=2u l=18.4u ; R_L unit 2/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr3 rr2 rr3 vss rppd w=2u l=18.4u ; R_L unit 3/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr4 rr3 rr4 vss rppd w=2u l=18.4u ; R_L unit 4/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr5 rr4 rr5 vss rppd w=2u l=18.4u ; R_L unit 5/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr6 rr5 rr6 vss rppd w=2u l=18.4u ; R_L unit 6/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr7 rr6 rr7 vss rppd w=2u l=18.4u ; R_L unit 7/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr8 rr7 rr8 vss rppd w=2u l=18.4u ; R_L unit 8/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr9 rr8 rr9 vss rppd w=2u l=18.4u ; R_L unit 9/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr10 rr9 rr10 vss rppd w=2u l=18.4u ; R_L unit 10/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr11 rr10 rr11 vss rppd w=2u l=18.4u ; R_L unit 11/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr12 rr11 rr12 vss rppd w=2u l=18.4u ; R_L unit 12/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr13 rr12 rr13 vss rppd w=2u l=18.4u ; R_L unit 13/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr14 rr13 rr14 vss rppd w=2u l=18.4u ; R_L unit 14/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr15 rr14 rr15 vss rppd w=2u l=18.4u ; R_L unit 15/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr16 rr15 rr16 vss rppd w=2u l=18.4u ; R_L unit 16/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xrr17 rr16 a vss rppd w=2u l=18.4u ; R_L unit 17/17 (same 2.4k unit as the preamp load): 17 in series = 68 x R_L
xmd g g a a sg13_hv_pmos w=32u l=0.45u ng=4 ; level shift down by V_SG (29.4 uA); bulk = source; matched density to xmf
xmf vss g vcm vcm sg13_hv_pmos w=128u l=0.45u ng=16 ; source follower, 4 x xmd at ~4 x current (120 uA vs 4 x 29.4): vcm = a
* --- vrefin: flipped voltage follower (npn common base xq1 + hv pmos shunt xm2), cap_cmim + ESR ---
xq1 c1 vbn vrefin vss npn13G2 Nx=2 selft=0 ; common-base input of the FVF, ~0.22 mA (V_SG(xm2)/R_Y; g_m ~8 mS); npn for g_m at low C
xm1c y h c1 vss sg13_hv_nmos w=200u l=0.45u ng=10 ; cascode of xq1, gate at h = min(~avdd, vrefin + V_BE + V_GS): c1 <= vbn + ~0.25 V, so xq1 V_CE <= ~1.1 V in every state (power-up too); wide (weak inversion) so c1 sits high at avdd 3.0 V cold (V_BC <= 0.3 V)
xmp_h h pd avdd avdd sg13_hv_pmos w=7.8u l=2u ; 10 uA (iref copy) for the xm1c gate clamp; in triode (h ~ avdd) where avdd < vrefin + 2.2 V
xmh h h hb vss sg13_hv_nmos w=1u l=1u ; clamp level: V_GS at 10 uA, ~0.25 V over xm1c's (200u, weak inversion) at the same body bias
xqh hb hb vrefin vss npn13G2 Nx=1 selft=0 ; clamp level: V_BE, so that h follows vrefin + V_BE like xq1's base (vbn); diode (V_BC = 0)
xry avdd y vss rppd w=2u l=24.6u ; R_Y = 3.2k: xq1 load; loop gain g_m2*R_Y ~ 20 (vrefin <= 10 ohm at DC, ss_hot); internal pole above the loop f_u (PM >= 60 deg at ff_cold)
rwv y yg 1 ; wire resistance estimate, also the stability bench's loop break
xm2 vrefin yg avdd avdd sg13_hv_pmos w=900u l=0.45u ng=90 ; shunt source, ~0.65 mA at rest, ~3.6 mA sourcing with V_SG ~1.2 V (headroom at avdd 3.0)
xmi2 vrefin iref vss vss sg13_hv_nmos w=460u l=1u ng=92 ; FVF sink, 92 fingers ~0.88 mA (quiescent of vrefin: xq1 + xm2 + the 50 uA that xmcd and xqh return)
xresr vrefin cxe vss rppd w=50u l=0.9u ; ~6 ohm series damping (ESR) of the decoupling: a zero near the loop f_u keeps PM >= 60 deg when sourcing
xcx1 cxe vss cap_cmim w=258u l=258u ; decoupling 100 pF (1/4): dominant (output) pole of the FVF loop; carries a 10 pC / 4 ns pulse with ~25 mV dip
xcx2 cxe vss cap_cmim w=258u l=258u ; decoupling 100 pF (2/4): dominant (output) pole of the FVF loop; carries a 10 pC / 4 ns pulse with ~25 mV dip
xcx3 cxe vss cap_cmim w=258u l=258u ; decoupling 100 pF (3/4): dominant (output) pole of the FVF loop; carries a 10 pC / 4 ns pulse with ~25 mV dip
xcx4 cxe vss cap_cmim w=258u l=258u ; decoupling 100 pF (4/4): dominant (output) pole of the FVF loop; carries a 10 pC / 4 ns pulse with ~25 mV dip
* --- wire load estimates ---
cw_pd pd vss 10f ; wire load estimate
cw_pg pg vss 10f ; wire load estimate
cw_ng ng vss 10f ; wire load estimate
cw_ng2 ng2 vss 10f ; wire load estimate
cw_x x vss 10f ; wire load estimate
cw_ngc ngc vss 10f ; wire load estimate
cw_qc qc vss 10f ; wire load estimate
cw_vbn vbn vss 10f ; wire load estimate
cw_vr vr vss 10f ; wire load estimate
cw_er er vss 10f ; wire load estimate
cw_tr tr vss 10f ; wire load estimate
cw_vch vch vss 10f ; wire load estimate
cw_ibr ibr vss 10f ; wire load estimate
cw_s s vss 10f ; wire load estimate
cw_g g vss 10f ; wire load estimate
cw_a a vss 10f ; wire load estimate
cw_y y vss 10f ; wire load estimate
cw_h h vss 10f ; wire load estimate
cw_hb hb vss 10f ; wire load estimate
cw_yg yg vss 10f ; wire load estimate
cw_vbe_g vbe_g vss 10f ; wire load estimate
cw_vbe_c vbe_c vss 10f ; wire load estimate
cw_vbe_b vbe_b vss 10f ; wire load estimate
cw_vbe_d vbe_d vss 10f ; wire load estimate
.ends ilogate_bias
