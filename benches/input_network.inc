* Shared input network of the Ilogate benches (architecture section 6; review R1, R3): supplies,
* the PMT line and anode capacitance on in_p, the same network without a source on in_n, the pin
* ammeters, the reference current and the threshold. Included by every deck, through stimulus.inc
* for the whole-channel transients, directly by the AC and noise decks on ilogate_core.
.param tline=2n vthr=0.1 vthr2=0.1 tth=1 s0=1 tramp=200n vthcm=1.775

* Supplies: avdd and dvdd are the corner's (vdd, dvdd); vss is the ground of the chip. In a
* transient they start at s0 times their value and reach it at tramp: s0 = 1 (flat supplies) for
* the benches that start from the DC operating point, s0 = 0 with uic for the startup bench, which
* starts from all nodes at 0 V. A DC or AC analysis takes their dc value.
vavdd avdd 0 dc {vdd} pwl(0 {s0*vdd} {tramp} {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 {s0*dvdd} {tramp} {dvdd})
vvss vss 0 0

* The 50 ohm, 2 ns cable as 20 LC sections of 0.1 ns (5 nH, 2 pF each; flat to about 1 GHz, cut-off
* 3.2 GHz). ngspice's lossless line (T element) stalls the transient with 'timestep too small' at
* the pins while the channel powers up (doc/failures.md), so the benches use this ladder.
.subckt line50 a b ref
rin a n0 1m
l0 n0 n1 5n
c0 n1 ref 2p
l1 n1 n2 5n
c1 n2 ref 2p
l2 n2 n3 5n
c2 n3 ref 2p
l3 n3 n4 5n
c3 n4 ref 2p
l4 n4 n5 5n
c4 n5 ref 2p
l5 n5 n6 5n
c5 n6 ref 2p
l6 n6 n7 5n
c6 n7 ref 2p
l7 n7 n8 5n
c7 n8 ref 2p
l8 n8 n9 5n
c8 n9 ref 2p
l9 n9 n10 5n
c9 n10 ref 2p
l10 n10 n11 5n
c10 n11 ref 2p
l11 n11 n12 5n
c11 n12 ref 2p
l12 n12 n13 5n
c12 n13 ref 2p
l13 n13 n14 5n
c13 n14 ref 2p
l14 n14 n15 5n
c14 n15 ref 2p
l15 n15 n16 5n
c15 n16 ref 2p
l16 n16 n17 5n
c16 n17 ref 2p
l17 n17 n18 5n
c17 n18 ref 2p
l18 n18 n19 5n
c18 n19 ref 2p
l19 n19 n20 5n
c19 n20 ref 2p
rout n20 b 1m
.ends line50

* PMT input: the anode (10 pF) at the far end of a 50 ohm, 2 ns line into in_p; in_n sees
* the same line and 10 pF with no source. vq_p and vq_n are the pin ammeters (current into the chip);
* a window's charge is the integral of i(vq_n) - i(vq_p), measured at the pins (R1).
canode_p far_p vss 10p
xline_p far_p pin_p vss line50
vq_p pin_p in_p dc 0
canode_n far_n vss 10p
xline_n far_n pin_n vss line50
vq_n pin_n in_n dc 0

* Reference current: 10 uA into the iref pin from a source with 1 Mohm of output resistance.
iiref vss iref dc 10u
riref iref vss 1meg

* Threshold: th_p - th_n = vthr at a common mode of vthcm, each side through 1 kohm; a deck may
* step it to vthr2 at tth (1 ns ramp). vthcm sits inside the comparator's stated threshold CM
* range (cells/ilogate_comparator.spice).
vthp_src thp_src vss pwl(0 {vthcm + vthr/2} {tth} {vthcm + vthr/2} {tth + 1n} {vthcm + vthr2/2})
rthp thp_src vth_p 1k
vthn_src thn_src vss pwl(0 {vthcm - vthr/2} {tth} {vthcm - vthr/2} {tth + 1n} {vthcm - vthr2/2})
rthn thn_src vth_n 1k

