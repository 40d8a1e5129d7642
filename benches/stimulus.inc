* Shared input network and stimulus of the Ilogate benches (architecture section 6; review R1, R3).
* Included by every bench deck; the deck adds its PMT pulses as current sources from far_p to vss
* (the anode draws current out of in_p) and sets the threshold with .param vthr (volts, th_p - th_n).
*
* Clock and reset: clk is 160 MHz (6.25 ns slots) from a 1.2 V source through 50 ohm with 100 ps
* edges, rising edges at tc0 + k*tslot. rst_n is released at the falling edge half a slot before te0,
* so that te0, the first rising edge that samples it high, opens A's first window (ilogate_seq).
* Window w (A for even w, B for odd) opens at te0 + w*twin at the clk edge; its switch edge is later
* by the logic's and the level-up's delay, which the decks measure.
* A transient starts from the channel's DC operating point (rst_n low, both integrators in reset);
* the clock starts at tc0 = 20 ns. The startup bench instead starts from all nodes at 0 V with the
* supplies ramping (its own tc0). Decks save their data from tsave = tc0 - 20 ns on.
.param tslot=6.25n twin=25n tc0=20n te0={tc0 + 3*tslot}
.csparam tsave={tc0 - 20n}
.csparam te0={te0}

* Supplies, PMT input network, iref and threshold.
.include input_network.inc

* Clock and reset from 1.2 V sources through 50 ohm, 100 ps edges.
vclk clk_src vss pulse(0 {dvdd} {tc0} 100p 100p {tslot/2 - 100p} {tslot})
rclk clk_src clk 50
vrst rst_src vss pwl(0 0 {te0 - tslot/2} 0 {te0 - tslot/2 + 100p} {dvdd})
rrst rst_src rst_n 50

* The channel with its logic.
xdut avdd dvdd vss in_p in_n iref vth_p vth_n clk rst_n hit hit_win ilogate
.include ../cells/ilogate.spice
.include ../cells/ilogate_core.spice
* Logic outputs drive a 1.2 V standard-cell input each (about 5 fF with its wire).
chit hit vss 5f
chit_win hit_win vss 5f
