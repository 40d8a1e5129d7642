* startup: the whole channel from all nodes at 0 V after a supply ramp (row startup; review R5)
*
* avdd and dvdd ramp from 0 V in 1 us with every node starting at 0 V (uic) and the clock stopped
* low with rst_n low; the clock starts at 1.05 us and rst_n is released half a slot before te0.
* Then the first A and B windows after release and six more are decided with a 1 pC threshold
* (0.1 V). Pedestals come from windows 2 (A) and 3 (B), which carry no pulse of their own (window
* 2 holds the spill of window 1's tail, which its measured charge includes). Pulses (pC at the
* anode): windows 0:5, 1:2.5, 4:12.4, 7:12.4, each reaching the pins 3 ns after
* its window's clk edge, after the switch edge at every corner (doc/failures.md F21). A window is an error as in the channel bench
* (decision, path, held value within 20% or 5 mV of 100 uV/fC times its pin charge).
* early_strobes counts strobes before A's first window closed (second review case 4: nothing may
* be reported for B's window that never integrated); vce_max_v the largest V_CE of the npn pairs.
.include stimulus.inc
.param s0=0 tramp=1u tc0=1.05u vthr=0.1 vthr2=0.1
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
ip0 far_p vss exp(0 {5p/5n} {tp + 0*twin} 5n {tp + 0*twin} 10n)
ip1 far_p vss exp(0 {2.5p/5n} {tp + 1*twin} 5n {tp + 1*twin} 10n)
ip4 far_p vss exp(0 {12.4p/5n} {tp + 4*twin} 5n {tp + 4*twin} 10n)
ip7 far_p vss exp(0 {12.4p/5n} {tp + 7*twin} 5n {tp + 7*twin} 10n)

.control
save i(vq_p) i(vq_n) v(hit) v(hit_win) v(vth_p) v(vth_n) v(thp_src) v(thn_src) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n) v(xdut.xcore.vrefin) v(xdut.xcore.xbias.c1) v(xdut.xcore.xcmp.c_sp) v(xdut.xcore.xcmp.e_sp) v(xdut.xcore.xcmp.c_sn) v(xdut.xcore.xcmp.e_sn) v(xdut.xcore.xcmp.c_tp) v(xdut.xcore.xcmp.e_tp) v(xdut.xcore.xcmp.c_tn) v(xdut.xcore.xcmp.e_tn) v(xdut.xcore.xcmp.c2a) v(xdut.xcore.xcmp.e2a) v(xdut.xcore.xcmp.c2b) v(xdut.xcore.xcmp.e2b) v(xdut.xcore.xinta.coln) v(xdut.xcore.xinta.colp) v(xdut.xcore.xinta.e) v(xdut.xcore.xintb.coln) v(xdut.xcore.xintb.colp) v(xdut.xcore.xintb.e) v(xdut.xcore.xpre.cn) v(xdut.xcore.xpre.cp) v(xdut.xcore.xpre.en1) v(xdut.xcore.xpre.ep1)
let tstop = te0 + 232n
tran 0.2n $&tstop 0 0.2n uic
let idiff = i(vq_n) - i(vq_p)
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
* The threshold is the bench source's (thp_src - thn_src): the pins move with the comparator's
* input current through the 1 kohm (doc/failures.md F7), and the user sets the source.
let vthd = v(thp_src) - v(thn_src)
let gnom = 1e11
let nw = 8
let qs = vector(8)
let vh = vector(8)
let vt = vector(8)
let hs = vector(8)
let ws = vector(8)
let w = 0
while w < nw
  let k = floor(w/2) + 1
  let ks = w + 1
  meas tran tstb when v(xdut.xcore.sstb)=vhalf td=$&tsave rise=$&ks
  let tr = tstb + 6.25n + 2n
  meas tran hitw find v(hit) at=$&tr
  meas tran winw find v(hit_win) at=$&tr
  let tstb_m0p2 = tstb - 0.2n
  meas tran vthw find vthd at=$&tstb_m0p2
  if w - 2*floor(w/2) = 0
    meas tran ton when v(xdut.xcore.sint_a)=vhalf td=$&tsave rise=$&k
    meas tran toff when v(xdut.xcore.sint_a)=vhalf td=$&tsave fall=$&k
    let tstb_m0p2 = tstb - 0.2n
    meas tran vheld find vda at=$&tstb_m0p2
  else
    meas tran ton when v(xdut.xcore.sint_b)=vhalf td=$&tsave rise=$&k
    meas tran toff when v(xdut.xcore.sint_b)=vhalf td=$&tsave fall=$&k
    let tstb_m0p2 = tstb - 0.2n
    meas tran vheld find vdb at=$&tstb_m0p2
  end
  if w = 0
    let toff0 = toff
  end
  meas tran qw integ idiff from=$&ton to=$&toff
  let qs[w] = qw
  let vh[w] = vheld
  let vt[w] = vthw
  let hs[w] = hitw
  let ws[w] = winw
  let w = w + 1
end
let ped_a = vh[2] - gnom*qs[2]
let ped_b = vh[3] - gnom*qs[3]
let errors = 0
let near_threshold = 0
let w = 0
while w < nw
  let isb = w - 2*floor(w/2)
  let ped = ped_a*(1 - isb) + ped_b*isb
  * judged against the held value that this run measured (review C2); within 5 mV of the
  * threshold a decision is left unjudged and listed (near_threshold)
  let expect = vh[w] gt vt[w]
  let near = abs(vh[w] - vt[w]) lt 5m
  let got = hs[w] gt 0.6
  let pathok = (ws[w] gt 0.6) eq (isb gt 0.5)
  let dev = abs(vh[w] - ped - gnom*qs[w])
  let allow = 0.2*abs(gnom*qs[w])
  if allow < 5m
    let allow = 5m
  end
  let heldok = dev le allow
  let bad = ((got ne expect) and (near eq 0)) or (pathok eq 0) or (heldok eq 0)
  let near_threshold = near_threshold + near
  let qpc = qs[w]*1e12
  let held = vh[w]
  echo "window $&w path $&isb q_pc $&qpc held_v $&held ped_v $&ped expect $&expect near $&near hit $&got win_ok $&pathok held_ok $&heldok"
  let errors = errors + bad
  let w = w + 1
end
meas tran tfirst when v(xdut.xcore.sstb)=vhalf td=$&tsave rise=1
let early_strobes = tfirst lt toff0
print ped_a ped_b errors early_strobes near_threshold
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
