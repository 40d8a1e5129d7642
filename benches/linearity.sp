* linearity: integral nonlinearity of each path from 0.1 to 10 pC after pedestal subtraction (rows inl, inl_stretch)
*
* Windows 0 (A) and 1 (B) carry no pulse and give the pedestals. Windows 2..15 alternate A and B
* with double-exponential pulses (5 ns / 10 ns) in rising pairs, so that the spill of each tail
* (about 19%) falls into a window of the other path with a charge of the same size. Each window's
* charge is the pin integral between its switch edges (review R1); its value is V_held less the
* path's pedestal. For each path, g is the least-squares slope through the origin, and
*   inl_ratio = max |V - gQ| / max(1% of gQ, 1 mV)    (row inl, within 1.0)
*   inl_pct   = max |V - gQ| / (gQ) in %              (row inl_stretch)
* over that path's 7 points, whose window charges run from about 0.1 to 10 pC.
.include stimulus.inc
* Pulses reach the pins 3 ns after their window's clk edge, after the switch edge at every corner
* (1.87 ns after it at ss_hot): no pulse puts its leading edge into the window before its own
* (doc/failures.md F21).
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
* Pulse charges (pC at the anode) of windows 2..15, A and B alike: 0.12 0.36 1.2 3 6 9 11.9.
ip02 far_p vss exp(0 {0.12p/5n} {tp + 2*twin} 5n {tp + 2*twin} 10n)
ip03 far_p vss exp(0 {0.12p/5n} {tp + 3*twin} 5n {tp + 3*twin} 10n)
ip04 far_p vss exp(0 {0.36p/5n} {tp + 4*twin} 5n {tp + 4*twin} 10n)
ip05 far_p vss exp(0 {0.36p/5n} {tp + 5*twin} 5n {tp + 5*twin} 10n)
ip06 far_p vss exp(0 {1.2p/5n} {tp + 6*twin} 5n {tp + 6*twin} 10n)
ip07 far_p vss exp(0 {1.2p/5n} {tp + 7*twin} 5n {tp + 7*twin} 10n)
ip08 far_p vss exp(0 {3p/5n} {tp + 8*twin} 5n {tp + 8*twin} 10n)
ip09 far_p vss exp(0 {3p/5n} {tp + 9*twin} 5n {tp + 9*twin} 10n)
ip10 far_p vss exp(0 {6p/5n} {tp + 10*twin} 5n {tp + 10*twin} 10n)
ip11 far_p vss exp(0 {6p/5n} {tp + 11*twin} 5n {tp + 11*twin} 10n)
ip12 far_p vss exp(0 {9p/5n} {tp + 12*twin} 5n {tp + 12*twin} 10n)
ip13 far_p vss exp(0 {9p/5n} {tp + 13*twin} 5n {tp + 13*twin} 10n)
ip14 far_p vss exp(0 {11.9p/5n} {tp + 14*twin} 5n {tp + 14*twin} 10n)
ip15 far_p vss exp(0 {11.3p/5n} {tp + 15*twin} 5n {tp + 15*twin} 10n)

.control
save i(vq_p) i(vq_n) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n) v(in_n) v(in_p) v(xdut.xcore.xbias.c1) v(xdut.xcore.xbias.vbn) v(xdut.xcore.xinta.vs_n) v(xdut.xcore.xinta.vs_p) v(xdut.xcore.xinta.coln) v(xdut.xcore.xinta.colp) v(xdut.xcore.xintb.vs_n) v(xdut.xcore.xintb.vs_p) v(xdut.xcore.xintb.coln) v(xdut.xcore.xintb.colp) v(xdut.xcore.xpre.cn) v(xdut.xcore.xpre.cp) v(xdut.xcore.m_p) v(xdut.xcore.m_n) v(vth_p) v(vth_n) v(xdut.xcore.xcmp.c_sp) v(xdut.xcore.xcmp.c_sn) v(xdut.xcore.xcmp.c_tp) v(xdut.xcore.xcmp.c_tn) v(xdut.xcore.xcmp.o_a) v(xdut.xcore.xcmp.o_b) v(xdut.xcore.xcmp.c2a) v(xdut.xcore.xcmp.c2b)
let tstop = te0 + 411n
tran 0.2n $&tstop $&tsave 0.2n
let idiff = i(vq_n) - i(vq_p)
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
let npts = 7
let qa = vector(7)
let va = vector(7)
let qb = vector(7)
let vb = vector(7)
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=1
let ts_m0p2 = ts - 0.2n
meas tran peda find vda at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=2
let ts_m0p2 = ts - 0.2n
meas tran pedb find vdb at=$&ts_m0p2
let w = 2
while w < 16
  let k = floor(w/2) + 1
  let j = floor(w/2) - 1
  let ks = w + 1
  meas tran ts when v(xdut.xcore.sstb)=vhalf rise=$&ks
  if w - 2*floor(w/2) = 0
    meas tran ton when v(xdut.xcore.sint_a)=vhalf rise=$&k
    meas tran toff when v(xdut.xcore.sint_a)=vhalf fall=$&k
    meas tran qw integ idiff from=$&ton to=$&toff
    let ts_m0p2 = ts - 0.2n
    meas tran vh find vda at=$&ts_m0p2
    let qa[j] = qw
    let va[j] = vh - peda
  else
    meas tran ton when v(xdut.xcore.sint_b)=vhalf rise=$&k
    meas tran toff when v(xdut.xcore.sint_b)=vhalf fall=$&k
    meas tran qw integ idiff from=$&ton to=$&toff
    let ts_m0p2 = ts - 0.2n
    meas tran vh find vdb at=$&ts_m0p2
    let qb[j] = qw
    let vb[j] = vh - pedb
  end
  let w = w + 1
end
* Path A, then path B: slope through the origin, worst deviation against the row's allowance.
let p = 0
while p < 2
  if p = 0
    let q = qa
    let vv = va
  else
    let q = qb
    let vv = vb
  end
  let g = mean(q*vv)/mean(q*q)
  let dev = abs(vv - g*q)
  let allow = 0.01*abs(g*q)
  let ratio = vector(7)
  let rel = vector(7)
  let i = 0
  while i < 7
    let a = allow[i]
    if a < 1m
      let a = 1m
    end
    let ratio[i] = dev[i]/a
    let rel[i] = 100*dev[i]/abs(g*q[i])
    let i = i + 1
  end
  let inl_ratio = vecmax(ratio)
  let inl_pct = vecmax(rel)
  let g_uv_fc = g*1e-9
  let q_pc = q*1e12
  print q_pc vv
  print g_uv_fc inl_ratio inl_pct
  let p = p + 1
end
* vbc_max_v: the largest base-collector voltage over the run (pulses of 0.1 to 10 pC, their holds
* and resets) of the preamp pair, both FDA pairs, the vrefin follower and the comparator's signal,
* threshold and stage-2 pairs (review V1: at most 0.3 V).
let vbc = vector(13)
let vbc[0] = vecmax(v(in_p) - v(xdut.xcore.xpre.cp))
let vbc[1] = vecmax(v(in_n) - v(xdut.xcore.xpre.cn))
let vbc[2] = vecmax(v(xdut.xcore.xinta.vs_p) - v(xdut.xcore.xinta.colp))
let vbc[3] = vecmax(v(xdut.xcore.xinta.vs_n) - v(xdut.xcore.xinta.coln))
let vbc[4] = vecmax(v(xdut.xcore.xintb.vs_p) - v(xdut.xcore.xintb.colp))
let vbc[5] = vecmax(v(xdut.xcore.xintb.vs_n) - v(xdut.xcore.xintb.coln))
let vbc[6] = vecmax(v(xdut.xcore.xbias.vbn) - v(xdut.xcore.xbias.c1))
let vbc[7] = vecmax(v(xdut.xcore.m_p) - v(xdut.xcore.xcmp.c_sp))
let vbc[8] = vecmax(v(xdut.xcore.m_n) - v(xdut.xcore.xcmp.c_sn))
let vbc[9] = vecmax(v(vth_p) - v(xdut.xcore.xcmp.c_tp))
let vbc[10] = vecmax(v(vth_n) - v(xdut.xcore.xcmp.c_tn))
let vbc[11] = vecmax(v(xdut.xcore.xcmp.o_a) - v(xdut.xcore.xcmp.c2a))
let vbc[12] = vecmax(v(xdut.xcore.xcmp.o_b) - v(xdut.xcore.xcmp.c2b))
let vbc_max_v = vecmax(vbc)
echo "largest V_BC of each npn group: $&vbc"
print vbc_max_v
.endc
.end
