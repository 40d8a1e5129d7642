* comparator_offset: input offset of ilogate_comparator from mismatch, behind the real mux and level-ups
*
* Run with mismatch samples (`make comparator-offset`: 30 fixed seeds at tt, outside CI), so that
* the spread of the signed figures below gives the offset's mean and sigma (architecture section 3:
* offset from mismatch <= 5 mV sigma, reported). benches/comparator.sp, made for the systematic
* trip error, searches only +-7 mV and missed the trip in 6 of its 30 mismatch samples at tt.
* The cell environment, timing and stimulus are those of benches/comparator.sp (its header says why;
* the netlist below is its own, line for line): the mux fed by two integrator outputs (100 ohm and
* 100 fF each side), sel and strobe from level-ups fed by 1.2 V logic through 50 ohm, the threshold
* through 1 kohm a pin, 6.25 ns slots, every strobe one slot after a mux step from the other path
* in reset (V_d = 0) to the held V_d; signal CM from the rppd replica, threshold CM at the stated
* ends tcm_lo and tcm_hi. Only the search and the cases differ:
* Cases: thresholds 0.5 (mid-range), 0.1 (the channel bench's first) and 1.1 V (the top, where the
*   pairs are most unbalanced) at tcm_lo, then the same at tcm_hi (6 cases).
* Search: the first strobe of a case decides V_d = V_th; after each decision V_d moves against it by
*   16, 8, 4, 2, 1 mV (search range +-31 mV, 6 decisions) and then by 2.25 mV for a seventh
*   decision, which lands 1.25 to 2.25 mV past the trip on the other side, so dec toggles with
*   >= 1 mV of overdrive in every case. The trip point is the midpoint between the largest V_d
*   decided 0 and the smallest decided 1 (V_d read from the sources just before each strobe;
*   resolution +-0.5 mV); a case with no decision of one kind (trip outside +-31 mV), or with a 0
*   above a 1 (the last decision wrong), reads 99 mV: a failure value, never dropped.
* Figures (signed, mV, input-referred: the V_d at which dec flips minus th_p - th_n at the sources,
* so it holds the systematic trip error and the offset from mismatch): offset_mv, the headline, is
* case 0 (0.5 V at tcm_lo); offset_c0_mv .. offset_c5_mv, each case; offset_span_mv, the largest
* minus the smallest of the six (how much the offset moves with threshold and threshold CM); and
* one echo line per case; offset_failed_cases, the number of cases that read 99.
* SPARSE 1.3 for this deck whatever the configuration selects, as in benches/comparator.sp (KLU had
* not finished its transient after 10 minutes at tt; doc/failures.md F27). It holds no drawn block.
.options sparse
.param tcm_lo=1.7 tcm_hi=1.85
.param tslot=6.25n tper=25n tb=20n nsar=6 nk=7 ncase=6 s0=16m vdel=2.25m
.csparam tslot={tslot} tper={tper} tb={tb} nsar={nsar} nk={nk} ncase={ncase} tcm_lo={tcm_lo} tcm_hi={tcm_hi}
.csparam vhalf={vdd/2} dhalf={dvdd/2} tstop={tb + tslot + nk*ncase*tper}

* Supplies; the comparator's avdd through an ammeter.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
vmcmp avdd avdd_c 0
iibc avdd ibc 10u

* sel and strobe: 1.2 V logic through 50 ohm into the level-ups; sel flips at slots 0 and 4,
* strobe is high in slots 1 and 5 (A's strobe in slot 5, B's in slot 1). sel starts high (A, in
* reset at V_d = 0) and falls at tb, so the run's first strobe (B's) also follows a mux step, as
* every strobe does in the channel.
vsel_s sel_s vss pulse({dvdd} 0 {tb} 100p 100p {4*tslot - 100p} {8*tslot})
rsel sel_s sel_l 50
vstb_s stb_s vss pulse(0 {dvdd} {tb + tslot} 100p 100p {tslot - 100p} {tper})
rstb stb_s stb_l 50
xlu_sel sel_l sel sel_b avdd dvdd vss ilogate_levelup
xlu_stb stb_l strobe strobe_b avdd dvdd vss ilogate_levelup
* A third driver, as in the core: its input idles low; it loads the supplies as the others do.
xlu_nb vss nb nb_b avdd dvdd vss ilogate_levelup
cw_sel sel vss 20f
cw_sel_b sel_b vss 20f
cw_stb strobe vss 20f
cw_stb_b strobe_b vss 20f
cw_nb nb vss 20f
cw_nb_b nb_b vss 20f

* Case and step bookkeeping: kv is the strobe that the present V_d is for (V_d changes 8 to 10 ns
* after each strobe edge, while strobe is low); j its place in its case, c the case (the +0.5
* keeps floor() of an exact integer ratio on the right side).
.func kv() {floor((time - tb - tslot + tper - 10n)/tper)}
.func jv() {kv() - nk*cv()}
.func cv() {floor((kv() + 0.5)/nk)}
.func c3() {cv() - 3*floor((cv() + 0.5)/3)}
.func thr() {c3() < 0.5 ? 0.5 : c3() < 1.5 ? 0.1 : 1.1}
.func tcmv() {cv() < 2.5 ? tcm_lo : tcm_hi}

* SAR node: during 8..10 ns after strobe j of a case a current moves vs against dec, by 16 mV / 2^j
* for j < nsar - 1 and by vdel after the last search strobe (so the case's last strobe decides
* 1.25 to 2.25 mV past the trip, on the other side); after the last strobe vs returns to 0.
csar vs vss 1p
rsar vs vss 1T
.func kw() {floor((time - tb - tslot - 8n)/tper)}
.func jw() {kw() - nk*floor((kw() + 0.5)/nk)}
.func inw() {(time - tb - tslot - 8n - kw()*tper) < 2n ? 1 : 0}
bsar vss vs i = inw()*(jw() < nsar - 1.5 ? 1p*s0/pow(2, jw())*(v(dec) > dvdd/2 ? -1 : 1)/2n : (jw() < nsar - 0.5 ? 1p*vdel*(v(dec) > dvdd/2 ? -1 : 1)/2n : (jw() > nk - 1.5 ? -1p*v(vs)/0.2n : 0)))

* The integrator outputs: path A holds V_d in slots 2-5 and is in reset (0) in slots 6, 7, 0, 1;
* path B the other way round (1 ns ramps, while the path is not read or is in reset).
ivcm vcmr vss 10u
xrvcm avdd vcmr vss rppd w=1u l=465u
bvd vd vss v = thr() + v(vs)
vwa wa vss pulse(0 1 {tb + 2*tslot - 0.5n} 1n 1n {4*tslot - 1n} {8*tslot})
bap sap vss v = v(vcmr) + v(vd)*v(wa)/2
ban san vss v = v(vcmr) - v(vd)*v(wa)/2
bbp sbp vss v = v(vcmr) + v(vd)*(1 - v(wa))/2
bbn sbn vss v = v(vcmr) - v(vd)*(1 - v(wa))/2
rap sap a_p 100
ran san a_n 100
cap a_p vss 100f
can a_n vss 100f
rbp sbp b_p 100
rbn sbn b_n 100
cbp b_p vss 100f
cbn b_n vss 100f
xmux a_p a_n b_p b_n sel sel_b m_p m_n avdd vss ilogate_mux

* Threshold: sources at tcm +- thr/2, through 1 kohm each, with ammeters at the pins.
bthp thp_s vss v = tcmv() + thr()/2
bthn thn_s vss v = tcmv() - thr()/2
rthp thp_s thp_r 1k
rthn thn_s thn_r 1k
vmthp thp_r th_p 0
vmthn thn_r th_n 0

xdut m_p m_n th_p th_n strobe strobe_b dec ibc avdd_c dvdd vss ilogate_comparator
* dec drives a standard-cell flop input and its wire.
cdec dec vss 5f

.include ../cells/ilogate_mux.spice
.include ../cells/ilogate_levelup.spice
.include ../cells/ilogate_comparator.spice

.control
save v(strobe) v(dec) v(vd) v(thp_s) v(thn_s)
* Steps of at most 0.1 ns, as in benches/comparator.sp (ngspice's own limit stopped a run on
* "timestep too small" at a threshold step; doc/failures.md F27).
tran 0.2n $&tstop 0 0.1n
let vth = v(thp_s) - v(thn_s)
* V_d and threshold at the sources just before each strobe edge, dec at the logic's sample.
let ntot = nk*ncase
let vdk = vector(ntot)
let vthk = vector(ntot)
let dk = vector(ntot)
let k = 0
while k < ntot
  let kk = k + 1
  meas tran tsk when v(strobe)=vhalf rise=$&kk
  let tm = tsk - 0.1n
  meas tran vdx find v(vd) at=$&tm
  let vdk[k] = vdx
  meas tran vtx find vth at=$&tm
  let vthk[k] = vtx
  let tr = tsk + tslot
  meas tran dx find v(dec) at=$&tr
  let dk[k] = dx gt dhalf
  let k = k + 1
end
* Trip point of each case: midpoint of the largest V_d decided 0 and the smallest decided 1; its
* offset, signed, against the threshold at the sources (99 when the search did not bracket it).
let off = vector(ncase)
* The per-case figure's name ends in $mvs (ngspice's echo cannot join $&cs and _mv otherwise).
set mvs = "_mv"
let omax = -1000
let omin = 1000
let nfail = 0
let cs = 0
while cs < ncase
  let lo = -10
  let hi = 10
  let jj = 0
  while jj < nk
    let k = cs*nk + jj
    if dk[k] > 0.5
      if vdk[k] < hi
        let hi = vdk[k]
      end
    else
      if vdk[k] > lo
        let lo = vdk[k]
      end
    end
    let jj = jj + 1
  end
  let thc = vthk[cs*nk]
  let tcmc = tcm_lo
  if cs > ncase/2 - 0.5
    let tcmc = tcm_hi
  end
  let trc = thc
  let offc = 99
  let resc = 99
  if (lo > -9) & (hi < 9) & (hi > lo)
    let trc = (lo + hi)/2
    * Rounded to 0.01 mV (the search resolves +-0.5 mV): no float residue such as 1e-7 mV.
    let offc = floor((trc - thc)*1e5 + 0.5)/100
    let resc = (hi - lo)*500
  end
  let off[cs] = offc
  if offc > 98
    let nfail = nfail + 1
  end
  if offc > omax
    let omax = offc
  end
  if offc < omin
    let omin = offc
  end
  echo "case $&cs tcm_v = $&tcmc vth_v = $&thc trip_v = $&trc resolution_mv = $&resc"
  * On a line of its own: signoff reads a figure at the start of a line.
  echo "offset_c$&cs$mvs = $&offc"
  let cs = cs + 1
end
let offset_mv = off[0]
* The span reads 99 as well when a case failed.
let offset_span_mv = omax - omin
if omax > 98
  let offset_span_mv = 99
end
echo "offset_mv = $&offset_mv"
echo "offset_span_mv = $&offset_span_mv"
* Cases whose search did not bracket the trip (99): offset_mv holds case 0 alone, so a failed
* search in another case would not show in its rows; offset_failed_cases has a row of its own.
echo "offset_failed_cases = $&nfail"
.endc
.end
