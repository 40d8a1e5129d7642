* channel: the whole channel with its logic deciding 22 back-to-back windows (rows function_tt, function)
*
* Windows w = 0..21 alternate A (even) and B (odd), each opened at te0 + w*25 ns by ilogate_seq.
* The PMT pulses are 5 ns / 10 ns double exponentials launched one line delay (2 ns) before the clk
* edge of their window, so that they reach the pins 3 ns after that edge: after the switch edge at
* every corner (1.87 ns after the clk edge at ss_hot), as a beam clock phased to open the window
* just before the crossing sets them. About 81% of a pulse's charge then falls in its own window and
* the rest spills into the next one (the other path). (Launched 0.5 ns after the edge, every pulse
* put its leading edge into the window before its own at ss_hot, and that window read its charge
* as if its edge were 0.2 to 0.44 ns earlier, the pin-to-VG delay: doc/failures.md F21.)
* Every window's charge is measured at the pins, the integral of i(vq_n) - i(vq_p) between the
* switch edges of its S_int control line crossing avdd/2 (review R1, second review case 3).
*
* Windows 0 and 1 carry no pulse: their held values are the pedestals of A and B. The threshold is
* 0.1 V (1 pC at 100 uV/fC) for windows 0..9 and 0.8 V (8 pC) from window 10 on. Every window's
* pin charge, at the nominal 100 uV/fC, lies at least 25% away from the threshold, so the expected
* decision does not hang on the gain's corner spread. Window 2 takes 10 pC and window 3 none
* (back to back), window 4 none after A's 10 pC (same path); window 18 is a 30 pC over-range pulse.
*
* A window is an error when hit (sampled 12.5 ns after the window closed) differs from the decision
* that its held value calls for against the threshold (left unjudged, and counted in near_threshold,
* within 5 mV of it: review C2), when hit_win names the wrong path, or when its held value (V(out_p) - V(out_n) of its
* integrator just before the strobe, less that path's pedestal) is off from 100 uV/fC times its
* charge by more than 20% or 5 mV, whichever is larger (architecture section 6). errors counts
* windows 0..17; overrange_errors counts windows 18..21 (window 18's held value is not judged, it
* is beyond the range). vce_max_v is the largest collector-emitter voltage of the npn pairs.
.include stimulus.inc
.param vthr=0.1 vthr2=0.8 tth={te0 + 10*twin + 5n}
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
.csparam dhalf={dvdd/2}

* Pulses (pC at the anode): windows 2:10/0.81 = 12.4, 5:2.5, 6:0.3, 7:6, 8:2.5, 9:0.2, 10:12.4, 11:4,
* 13:12.4, 14:4, 15:12.4, 18:30, 21:12.4. exp(i1 i2 td1 tau1 td2 tau2) with td2 = td1 is
* (i2 - i1)(exp(-t/10n) - exp(-t/5n)), whose charge is (i2 - i1) * 5 ns.
ip02 far_p vss exp(0 {12.4p/5n} {tp + 2*twin} 5n {tp + 2*twin} 10n)
ip05 far_p vss exp(0 {2.5p/5n} {tp + 5*twin} 5n {tp + 5*twin} 10n)
ip06 far_p vss exp(0 {0.3p/5n} {tp + 6*twin} 5n {tp + 6*twin} 10n)
ip07 far_p vss exp(0 {6p/5n} {tp + 7*twin} 5n {tp + 7*twin} 10n)
ip08 far_p vss exp(0 {2.5p/5n} {tp + 8*twin} 5n {tp + 8*twin} 10n)
ip09 far_p vss exp(0 {0.2p/5n} {tp + 9*twin} 5n {tp + 9*twin} 10n)
ip10 far_p vss exp(0 {12.4p/5n} {tp + 10*twin} 5n {tp + 10*twin} 10n)
ip11 far_p vss exp(0 {4p/5n} {tp + 11*twin} 5n {tp + 11*twin} 10n)
ip13 far_p vss exp(0 {12.4p/5n} {tp + 13*twin} 5n {tp + 13*twin} 10n)
ip14 far_p vss exp(0 {4p/5n} {tp + 14*twin} 5n {tp + 14*twin} 10n)
ip15 far_p vss exp(0 {12.4p/5n} {tp + 15*twin} 5n {tp + 15*twin} 10n)
ip18 far_p vss exp(0 {30p/5n} {tp + 18*twin} 5n {tp + 18*twin} 10n)
ip21 far_p vss exp(0 {12.4p/5n} {tp + 21*twin} 5n {tp + 21*twin} 10n)

.control
save i(vq_p) i(vq_n) v(clk) v(hit) v(hit_win) v(vth_p) v(vth_n) v(thp_src) v(thn_src) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n) v(xdut.xcore.vrefin) v(xdut.xcore.xbias.c1) v(xdut.xcore.xcmp.c_sp) v(xdut.xcore.xcmp.e_sp) v(xdut.xcore.xcmp.c_sn) v(xdut.xcore.xcmp.e_sn) v(xdut.xcore.xcmp.c_tp) v(xdut.xcore.xcmp.e_tp) v(xdut.xcore.xcmp.c_tn) v(xdut.xcore.xcmp.e_tn) v(xdut.xcore.xcmp.c2a) v(xdut.xcore.xcmp.e2a) v(xdut.xcore.xcmp.c2b) v(xdut.xcore.xcmp.e2b) v(xdut.xcore.xinta.coln) v(xdut.xcore.xinta.colp) v(xdut.xcore.xinta.e) v(xdut.xcore.xintb.coln) v(xdut.xcore.xintb.colp) v(xdut.xcore.xintb.e) v(xdut.xcore.xpre.cn) v(xdut.xcore.xpre.cp) v(xdut.xcore.xpre.en1) v(xdut.xcore.xpre.ep1)
let tstop = te0 + 576n
tran 0.2n $&tstop $&tsave 0.2n
let idiff = i(vq_n) - i(vq_p)
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
* The threshold is the bench source's (thp_src - thn_src): the pins move with the comparator's
* input current through the 1 kohm (doc/failures.md F7), and the user sets the source.
let vthd = v(thp_src) - v(thn_src)
let gnom = 1e11
let nw = 22
let errors = 0
let overrange_errors = 0
let near_threshold = 0
let dly_a = 0
let dly_b = 0
let ped_a = 0
let ped_b = 0
let w = 0
while w < nw
  let k = floor(w/2) + 1
  let isb = w - 2*floor(w/2)
  * Window edges: the k-th rise and fall of this path's S_int control line at its switches.
  if isb = 0
    meas tran ton when v(xdut.xcore.sint_a)=vhalf rise=$&k
    meas tran toff when v(xdut.xcore.sint_a)=vhalf fall=$&k
  else
    meas tran ton when v(xdut.xcore.sint_b)=vhalf rise=$&k
    meas tran toff when v(xdut.xcore.sint_b)=vhalf fall=$&k
  end
  meas tran qw integ idiff from=$&ton to=$&toff
  * delay from the clk edge that opens the window to its switch edge (review C8)
  let kc = 4 + 4*w
  meas tran tclk when v(clk)=dhalf rise=$&kc
  let dly = (ton - tclk)*1e9
  if isb = 0 and dly > dly_a
    let dly_a = dly
  end
  if isb = 1 and dly > dly_b
    let dly_b = dly
  end
  * The strobe of window w is the (w+1)-th strobe after reset; the held value just before it.
  let ks = w + 1
  meas tran tstb when v(xdut.xcore.sstb)=vhalf rise=$&ks
  let th = tstb - 0.2n
  if isb = 0
    meas tran vheld find vda at=$&th
  else
    meas tran vheld find vdb at=$&th
  end
  meas tran vthw find vthd at=$&th
  * hit and hit_win are updated on the clk edge that ends the strobe slot; read them 2 ns later.
  let tr = tstb + 6.25n + 2n
  meas tran hitw find v(hit) at=$&tr
  meas tran winw find v(hit_win) at=$&tr
  if w = 0
    let ped_a = vheld - gnom*qw
  end
  if w = 1
    let ped_b = vheld - gnom*qw
  end
  let ped = ped_a*(1 - isb) + ped_b*isb
  * The decision is judged against the held value that this run measured (review C2); one within
  * 5 mV of its threshold is left unjudged and listed (near_threshold).
  let expect = vheld gt vthw
  let near = abs(vheld - vthw) lt 5m
  let got = hitw gt 0.6
  let pathok = (winw gt 0.6) eq (isb gt 0.5)
  let dev = abs(vheld - ped - gnom*qw)
  let allow = 0.2*abs(gnom*qw)
  if allow < 5m
    let allow = 5m
  end
  let heldok = (dev le allow) or (w lt 2) or (w eq 18)
  let bad = ((got ne expect) and (near eq 0)) or (pathok eq 0) or (heldok eq 0)
  let near_threshold = near_threshold + near
  echo "window $&w path $&isb q_pc $&qw held_v $&vheld ped_v $&ped vth_v $&vthw expect $&expect near $&near hit $&got win_ok $&pathok held_ok $&heldok"
  if w < 18
    let errors = errors + bad
  else
    let overrange_errors = overrange_errors + bad
  end
  let w = w + 1
end
print ped_a ped_b
print errors overrange_errors near_threshold
* window_delay_ns: the largest clk-edge to switch-edge delay of A's, then B's windows
let window_delay_ns = dly_a
print window_delay_ns
let window_delay_ns = dly_b
print window_delay_ns
* vce_max_v: the largest collector-emitter voltage of the npn pairs (preamp, both FDAs, comparator)
* and of the vrefin follower's npn over the saved run (review R5: at most 1.5 V in any state).
let vce = vector(13)
let vce[0] = vecmax(v(xdut.xcore.xpre.cp) - v(xdut.xcore.xpre.ep1))
let vce[1] = vecmax(v(xdut.xcore.xpre.cn) - v(xdut.xcore.xpre.en1))
let vce[2] = vecmax(v(xdut.xcore.xinta.colp) - v(xdut.xcore.xinta.e))
let vce[3] = vecmax(v(xdut.xcore.xinta.coln) - v(xdut.xcore.xinta.e))
let vce[4] = vecmax(v(xdut.xcore.xintb.colp) - v(xdut.xcore.xintb.e))
let vce[5] = vecmax(v(xdut.xcore.xintb.coln) - v(xdut.xcore.xintb.e))
let vce[6] = vecmax(v(xdut.xcore.xbias.c1) - v(xdut.xcore.vrefin))
let vce[7] = vecmax(v(xdut.xcore.xcmp.c_sp) - v(xdut.xcore.xcmp.e_sp))
let vce[8] = vecmax(v(xdut.xcore.xcmp.c_sn) - v(xdut.xcore.xcmp.e_sn))
let vce[9] = vecmax(v(xdut.xcore.xcmp.c_tp) - v(xdut.xcore.xcmp.e_tp))
let vce[10] = vecmax(v(xdut.xcore.xcmp.c_tn) - v(xdut.xcore.xcmp.e_tn))
let vce[11] = vecmax(v(xdut.xcore.xcmp.c2a) - v(xdut.xcore.xcmp.e2a))
let vce[12] = vecmax(v(xdut.xcore.xcmp.c2b) - v(xdut.xcore.xcmp.e2b))
let vce_max_v = vecmax(vce)
echo "largest V_CE of each npn group: $&vce"
print vce_max_v
.endc
.end
