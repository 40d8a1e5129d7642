* ilogate_preamp: terminated, emitter-degenerated npn13G2 pair with hv nmos cascodes and rppd loads
*
* Ports: in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss
*   in_p, in_n : chip inputs; each terminated by R_T = 50 ohm (rppd) to vrefin; they are also the
*                bases of the input pair (DC level = vrefin, less 50 ohm x base current).
*   vrefin     : stiff 1.16-1.21 V reference from ilogate_bias (V_BE + PTAT: the tail sits at 0.28-0.39 V).
*   pre_p/pre_n: cascode drains, R_L = 600 ohm (rppd) to avdd each; CM = avdd - I_C*R_L ~ 2.1 V (tt).
*                Polarity: V(pre_p) - V(pre_n) rises when V(in_p) falls below V(in_n)
*                (common-emitter inversion: the in_p-side npns feed pre_p).
*   vcasc      : cascode gate from ilogate_bias, vrefin + V_GS(replica) - 50 mV: the npn collectors sit
*                45-90 mV under the bases at every corner (V_BC <= 0.1 V, V_CE ~0.65-0.8 V).
*   ibp        : 42 uA (tt) sourced INTO this pin by ilogate_bias, PTAT/R plus V_BE/R (both 1/R_rppd, so
*                I_C*R_L does not follow the rppd corner and rises only ~0.12%/K); sunk by a 4-finger
*                diode-connected hv nmos (pin ~0.8 V) and mirrored x102 into the tail.
* Levels (tt): bases 1.19 V, emitters ~0.41 V, tail ~0.33 V, npn collectors ~1.14 V, pre 2.09 V.
* Current gain (pin current to differential collector current, bias and preamp alone, dev op + ac run,
*   2026-12-23): 0.942 at tt, 0.903 at ss_hot, 0.964 at ss_cold, 0.980 at ff_cold; I_C per npn instance
*   125 uA at tt (108 uA at ss_cold to 132 uA at ff_cold). doc/gain.md carries the term.
* Self-heating: each Nx=2 instance dissipates <= 0.1 mW (under 1 K with the kit's rth), so selft=0 leaves
*   the kit's thermal node out; with it, the whole channel's operating point failed on one of 30
*   mismatch samples with the model's temperature-limiting NaN (doc/failures.md F13).
* Drawn (layout/ilogate_preamp.py): no wire-load estimates here; the extracted netlist carries the wiring.
* Quiescent current (tt): 4.0 mA tail + 40 uA diode (from ibp) = 4.04 mA from avdd/ibp.

.subckt ilogate_preamp in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss
* --- terminations ---
xrtp in_p vrefin vss rppd w=10u l=1.66u ; R_T = 50 ohm (7 ohm heads + 25.9 ohm/um at w=10u); w=10u carries 3 mA peak, low 1/f
xrtn in_n vrefin vss rppd w=10u l=1.66u ; R_T = 50 ohm, matched to xrtp (same size)
* --- loads R_L = 600 ohm per side: 4 parallel 2.4k units (same unit as the vcm replica in ilogate_bias) ---
xrlp1 avdd pre_p vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrlp2 avdd pre_p vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrlp3 avdd pre_p vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrlp4 avdd pre_p vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrln1 avdd pre_n vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrln2 avdd pre_n vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrln3 avdd pre_n vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
xrln4 avdd pre_n vss rppd w=2u l=18.4u ; 2.4k unit (35 + 128.5 ohm/um at w=2u), 4 in parallel = R_L 600 ohm; 0.5 mA each; matched to the other side
* --- cascodes (hv nmos, gate at vcasc): hold npn collectors just under vrefin; pre_p/pre_n swing to avdd safely ---
xmcp pre_p vcasc cp vss sg13_hv_nmos w=800u l=0.45u ng=40 ; cascode of the in_p-side npns, 2 mA: wide (V_DSAT ~0.19 V at ss_hot) so it stays saturated with pre 0.12 V under vcm (1.52 V); matched to xmcn
xmcn pre_n vcasc cn vss sg13_hv_nmos w=800u l=0.45u ng=40 ; cascode of the in_n-side npns, 2 mA, matched to xmcp
* --- input pair: 16 separate npn13G2 Nx=2 per side, each 125 uA, each with its own 16*R_E emitter resistor (R7) ---
xqp1 cp in_p ep1 vss npn13G2 Nx=2 selft=0 ; pair instance 1/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep1 ep1 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp2 cp in_p ep2 vss npn13G2 Nx=2 selft=0 ; pair instance 2/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep2 ep2 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp3 cp in_p ep3 vss npn13G2 Nx=2 selft=0 ; pair instance 3/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep3 ep3 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp4 cp in_p ep4 vss npn13G2 Nx=2 selft=0 ; pair instance 4/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep4 ep4 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp5 cp in_p ep5 vss npn13G2 Nx=2 selft=0 ; pair instance 5/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep5 ep5 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp6 cp in_p ep6 vss npn13G2 Nx=2 selft=0 ; pair instance 6/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep6 ep6 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp7 cp in_p ep7 vss npn13G2 Nx=2 selft=0 ; pair instance 7/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep7 ep7 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp8 cp in_p ep8 vss npn13G2 Nx=2 selft=0 ; pair instance 8/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep8 ep8 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp9 cp in_p ep9 vss npn13G2 Nx=2 selft=0 ; pair instance 9/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep9 ep9 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp10 cp in_p ep10 vss npn13G2 Nx=2 selft=0 ; pair instance 10/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep10 ep10 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp11 cp in_p ep11 vss npn13G2 Nx=2 selft=0 ; pair instance 11/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep11 ep11 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp12 cp in_p ep12 vss npn13G2 Nx=2 selft=0 ; pair instance 12/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep12 ep12 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp13 cp in_p ep13 vss npn13G2 Nx=2 selft=0 ; pair instance 13/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep13 ep13 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp14 cp in_p ep14 vss npn13G2 Nx=2 selft=0 ; pair instance 14/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep14 ep14 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp15 cp in_p ep15 vss npn13G2 Nx=2 selft=0 ; pair instance 15/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep15 ep15 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqp16 cp in_p ep16 vss npn13G2 Nx=2 selft=0 ; pair instance 16/16 side p: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xrep16 ep16 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn1 cn in_n en1 vss npn13G2 Nx=2 selft=0 ; pair instance 1/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren1 en1 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn2 cn in_n en2 vss npn13G2 Nx=2 selft=0 ; pair instance 2/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren2 en2 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn3 cn in_n en3 vss npn13G2 Nx=2 selft=0 ; pair instance 3/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren3 en3 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn4 cn in_n en4 vss npn13G2 Nx=2 selft=0 ; pair instance 4/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren4 en4 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn5 cn in_n en5 vss npn13G2 Nx=2 selft=0 ; pair instance 5/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren5 en5 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn6 cn in_n en6 vss npn13G2 Nx=2 selft=0 ; pair instance 6/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren6 en6 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn7 cn in_n en7 vss npn13G2 Nx=2 selft=0 ; pair instance 7/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren7 en7 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn8 cn in_n en8 vss npn13G2 Nx=2 selft=0 ; pair instance 8/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren8 en8 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn9 cn in_n en9 vss npn13G2 Nx=2 selft=0 ; pair instance 9/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren9 en9 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn10 cn in_n en10 vss npn13G2 Nx=2 selft=0 ; pair instance 10/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren10 en10 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn11 cn in_n en11 vss npn13G2 Nx=2 selft=0 ; pair instance 11/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren11 en11 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn12 cn in_n en12 vss npn13G2 Nx=2 selft=0 ; pair instance 12/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren12 en12 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn13 cn in_n en13 vss npn13G2 Nx=2 selft=0 ; pair instance 13/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren13 en13 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn14 cn in_n en14 vss npn13G2 Nx=2 selft=0 ; pair instance 14/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren14 en14 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn15 cn in_n en15 vss npn13G2 Nx=2 selft=0 ; pair instance 15/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren15 en15 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
xqn16 cn in_n en16 vss npn13G2 Nx=2 selft=0 ; pair instance 16/16 side n: 125 uA (Nx=2: ~0.1 of ikf, low r_b ~56 ohm/16), matched
xren16 en16 tail vss rppd w=1u l=2.12u ; 16*R_E = 615 ohm (70 + 257 ohm/um at w=1u) -> R_E ~39 ohm per side with r_e; matched
* --- tail: ibp diode (4 fingers) mirrored x102 to 4 mA ---
xmd ibp ibp vss vss sg13_hv_nmos w=20u l=1u ng=4 ; bias diode for ibp (40 uA), 4 x 5u fingers, V_GS ~0.8 V; same finger as xmt (4:408); 40 uA: the ~6 pF tail gate settles in ~150 ns
xmt tail ibp vss vss sg13_hv_nmos w=2040u l=1u ng=408 ; tail 4 mA = 408/4 x ibp (2% over 100: the tail sits at V_DS ~0.33 V against the diode's 0.8 V); V_DSAT 0.15-0.2 V; L=1u: ratio within +-1% over corners (L=0.5u gave +-4%)
.ends ilogate_preamp
