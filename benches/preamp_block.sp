* preamp_block: differential current gain of ilogate_preamp alone, in to pre (row preamp_current_gain)
*
* The gain budget (architecture section 5) has the preamp as a current gain R_T/(R_E + r_e + 1/g_m):
* the PMT current in the 50 ohm termination becomes a collector current. Here the bias lines are
* ideal stand-ins for ilogate_bias: vrefin 1.19 V, vcasc = vrefin + 0.5 V, ibp 42 uA into the
* preamp's diode (tt values). The outputs are held by ideal voltage sources at the integrator's
* input CM (vcm = avdd - 1.2 V), so the figure is the short-circuit output current: a differential
* AC current of 1 A (0.5 A into in_p, 0.5 A out of in_n) at 1 MHz, and
*   gi = |i(pre_p) - i(pre_n)|, the current that leaves the outputs into the sources.
.param vref=1.19 vcas={1.19 + 0.5} ibias=42u vcmo={vdd - 1.2}

vavdd avdd 0 {vdd}
vvss vss 0 0
vvref vrefin 0 {vref}
vvcas vcasc 0 {vcas}
iibp 0 ibp {ibias}
iinp 0 in_p dc 0 ac 0.5
iinn 0 in_n dc 0 ac 0.5 180
vop pre_p 0 {vcmo}
von pre_n 0 {vcmo}
xpre in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss ilogate_preamp

.control
op
let vt = v(xpre.tail)
let ic1 = @q.xpre.xqp1.qnpn13g2[ic]
let ic2 = @q.xpre.xqn16.qnpn13g2[ic]
echo "operating point: tail $&vt V, I_C of xqp1 and xqn16 $&ic1 and $&ic2 A, output sources $&i(vop) and $&i(von) A"
ac dec 1 1meg 100meg
let gac = mag(i(vop) - i(von))
let gi = gac[0]
let g100 = gac[2]
echo "gi = $&gi"
echo "at 100 MHz (the 4 ns pulse's band, not judged): $&g100"
.endc
.end
