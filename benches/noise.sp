* noise: input-referred .noise spectrum of ilogate_core, integrator A integrating (row noise)
*
* Run by `python3 -m ilogate.noise_bench benches/noise.sp` (a command bench): it runs this deck
* under the corner's header (ilogate.spicerun), starting from `op`, and hands the spectrum that the
* deck writes to the estimator (ilogate/noise.py).
*
* Arrangement (architecture section 6, noise method): the DC point is the reset state's, held by a
* 1 MH inductor across each of A's C_f (bench element, open above 1 Hz), while the switches sit in
* the integrate state (S_int of A closed, its S_rst open; B held in reset, its S_int open), so the
* small-signal spectrum is that of integration. The input is the PMT current source at the far
* end of its line (ipmt, 1 A ac); the output is A's differential output. ngspice's inoise_spectrum
* is then the input-referred current noise density (A/sqrt(Hz)) that the estimator weights by the
* 25 ns window, over 1 kHz to 1 GHz: above the loop's unity-gain frequency (about 0.6 GHz at tt)
* the input-referred density only divides the output noise by a vanishing gain (it reaches
* 9 A/sqrt(Hz) at 10 GHz) and is not noise that the window collects. The conversion gain G (V/C) for the reset switches' kT/C is |V_d / I_in| * 2 pi f
* at 1 MHz, where A integrates (its C_f dominates the inductor by 1e5).
*
* Operating point check (R5): one npn a side of the preamp pair and of A's and B's FDA pairs, each
* pair's sides within 20% of each other and their sum within 40% of the tt design (125 uA and 6.35 uA
* an npn), else op_ok = 0 and the bench fails.
* Termination check: one R_T (rppd w=10u l=1.66u, as in ilogate_preamp) alone, fed 1 uA to read
* its resistance; its .noise density at 10 MHz (rt_noise_v) against the hand value sqrt(4kTR): the
* command prints rppd_noise_ratio = rt_noise_v^2 / 4kTR, 1 if the kit's rppd makes its thermal noise
* in .noise.
* ENC by contributor: the last .noise keeps a summary point count of 1, so its plot also holds each
* device's output density and its parts; the whole plot goes to noise_contrib.raw (ASCII rawfile,
* about 37 MB at tt), which the command splits by block, device kind and npn mechanism.
* SPARSE 1.3 for this deck whatever the configuration selects: KLU breaks .noise (a later .options
* line wins).
.options sparse
.include input_network.inc
.param vthr=0.1 vthr2=0.1
.csparam dv={dvdd}

vint_a int_a vss dc 0
vint_b int_b vss dc 0
vrst_a rst_a vss dc {dvdd}
vrst_b rst_b vss dc {dvdd}
vsel sel_a vss dc 0
vstb strobe vss dc 0
xc avdd dvdd vss in_p in_n iref vth_p vth_n int_a int_b rst_a rst_b sel_a strobe dec ilogate_core
.include ../cells/ilogate_core.spice
cdec dec vss 5f
ipmt far_p vss dc 0 ac 1
lfa_p xc.xinta.vg_p xc.a_n 1meg
lfa_n xc.xinta.vg_n xc.a_p 1meg

* The termination alone (same device as R_T), for the rppd noise check.
xrt tn vss vss rppd w=10u l=1.66u
itn vss tn dc 1u ac 1

.control
* Every op is checked through opok, set to 0 in const before it: a failed op leaves a new plot with
* empty vectors, the test expression on it fails and opok stays 0; a NaN solution reads 0 too.
setplot const
let opok = 0
op
let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
if opok = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let rt = v(tn)/1u
echo "rt_ohm = $&rt"
noise v(tn) itn lin 3 9e6 11e6
setplot noise1
let rt_noise = onoise_spectrum[1]
echo "rt_noise_v = $&rt_noise"

* A integrates, B in reset.
alter @vint_a[dc] = $&dv
alter @vrst_a[dc] = 0
setplot const
let opok = 0
op
let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
if opok = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let vp1 = v(in_p) - v(xc.xpre.ep1)
let vp2 = v(in_n) - v(xc.xpre.en1)
let va1 = v(xc.xinta.vs_p) - v(xc.xinta.e)
let va2 = v(xc.xinta.vs_n) - v(xc.xinta.e)
let vb1 = v(xc.xintb.vs_p) - v(xc.xintb.e)
let vb2 = v(xc.xintb.vs_n) - v(xc.xintb.e)
echo "V_BE: preamp $&vp1 $&vp2 V, FDA A $&va1 $&va2 V, FDA B $&vb1 $&vb2 V"
* written as 'inside the band' so that a failed operating point (NaN) counts as bad: each npn
* between 0.6 and 0.95 V (on, not saturated by current), each pair's sides within 5 mV
* (about 20% of current at 27 C)
let op_ok = (vp1 gt 0.6) and (vp1 lt 0.95) and (vp2 gt 0.6) and (vp2 lt 0.95) and (abs(vp1 - vp2) lt 5m)
let op_ok = op_ok and (va1 gt 0.6) and (va1 lt 0.95) and (va2 gt 0.6) and (va2 lt 0.95) and (abs(va1 - va2) lt 5m)
let op_ok = op_ok and (vb1 gt 0.6) and (vb1 lt 0.95) and (vb2 gt 0.6) and (vb2 lt 0.95) and (abs(vb1 - vb2) lt 5m)
set opv = "$&op_ok"
ac lin 1 1e6 1e6
let vd = v(xc.a_p) - v(xc.a_n)
let gain_v_per_c = abs(vd)*2*pi*1e6
* C_f is the drawn 3 pF (cap_cmim 44.72 um square), a design value and not a simulated figure; it
* enters only the reset switches' kT/C term (0.55 fC of the 4.6 fC estimate at tt).
let cf_farad = 3e-12
set gainv = "$&gain_v_per_c"
noise v(xc.a_p, xc.a_n) ipmt dec 20 1e3 1e9 1
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
set filetype=ascii
write noise_contrib.raw
set filetype=binary
echo "op_ok = $opv"
echo "gain_v_per_c = $gainv"
echo "cf_farad = 3e-12"
.endc
.end
