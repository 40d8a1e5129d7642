* comparator: trip point and decision delay of ilogate_comparator behind the real mux and level-ups
*
* The comparator sees what it sees in the channel: the mux (cells/ilogate_mux.spice) fed by two
* integrator outputs (each side a source with 100 ohm in series and 100 fF to vss), sel and strobe
* from level-up drivers (cells/ilogate_levelup.spice) fed by 1.2 V logic sources through 50 ohm with
* 100 ps edges, the threshold from sources through 1 kohm each (design review C2, V2).
* Timing as in the channel (architecture section 2): 6.25 ns slots; sel high in slots 4-7 (reads A);
* strobe high in slot 1 (B's decision) and slot 5 (A's); each path holds V_d for the two slots before
* its mux slot and its strobe, and is in reset (V_d = 0) for the two slots after it. So every strobe
* follows, one slot earlier, a mux switch from the other path in reset (V_d = 0) to the held V_d:
* the input step of up to 1.1 V that the comparator must settle in the channel.
* Signal CM: vcm = avdd - 10 uA x 120 kohm of rppd, the preamp's load replica (1.2 V +-10% with
* the kit's rppd corner: 1.68 V at ss, 2.52 V at ff_cold). Threshold CM: the comparator's stated
* ends, tcm_lo and tcm_hi.
*
* Cases: thresholds -0.2, 1.1, 0, 0.8, 0.1, 0.5 V at tcm_lo, then the same at tcm_hi (12 cases).
* Each case is a successive-approximation search on the bench's own SAR node vs (1 pF): the first
* strobe decides V_d = V_th, then after each decision V_d moves against it by 4, 2, 1 mV (search
* range +-7 mV, 4 decisions) and then by 2.25 mV for a fifth decision, which lands 1.25 to
* 2.25 mV past the trip on the other side, so dec toggles with >= 1 mV of overdrive in every case.
* The trip point of a case is the midpoint between the largest V_d decided 0 and the smallest
* decided 1 (V_d read from the sources just before each strobe; resolution +-0.5 mV); a case with
* no decision of one kind (trip outside +-7 mV), or with a 0 above a 1, reads 99 mV.
* Figures: trip_err_mv, the largest |trip - (th_p - th_n at the sources)| over the 12 cases;
* dec_delay_ns, the largest delay from strobe (mid-swing) to dec (mid-swing) over strobes at
* >= 1 mV from their case's trip (99 if dec is wrong or moves again at the logic's sampling
* time, 6.25 ns after the edge); dec_hold_errors, the strobes after which dec moves between
* 5 ns after the edge and the next edge (review R6); iq_ua, the cell's avdd current at the
* operating point (ibc's 10 uA not included); ith_dc_ua, the larger threshold pin current at the
* operating point (npn base current); ith_max_ua, the largest |current| at either threshold pin at
* any time within the cases after each case's first strobe: mux steps, strobe edges and the search's
* moves, i.e. everything the comparator draws (the bench's own threshold change at a case start,
* which charges the pins through 1 kohm, is left out); ith_q_fc, the largest charge that either pin
* takes from its source between two strobes (a kickback would show here); and one echo line per case.
* SPARSE 1.3 for this deck whatever the configuration selects (a later .options line wins): with
* KLU its transient had not finished after 10 minutes at tt, against under a minute with SPARSE
* (`signoff run`, 2026-12-24; doc/failures.md F27). It holds no drawn block.
.options sparse
.param tcm_lo=1.7 tcm_hi=1.85
.param tslot=6.25n tper=25n tb=20n nsar=4 nk=5 ncase=12 s0=4m vdel=2.25m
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
.func c6() {cv() - 6*floor((cv() + 0.5)/6)}
.func thr() {c6() < 0.5 ? -0.2 : c6() < 1.5 ? 1.1 : c6() < 2.5 ? 0 : c6() < 3.5 ? 0.8 : c6() < 4.5 ? 0.1 : 0.5}
.func tcmv() {cv() < 5.5 ? tcm_lo : tcm_hi}

* SAR node: during 8..10 ns after strobe j of a case a current moves vs against dec, by 4 mV / 2^j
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
op
let iq_ua = i(vmcmp)*1e6
let ith_dc_ua = max(abs(i(vmthp)), abs(i(vmthn)))*1e6
echo "iq_ua = $&iq_ua"
echo "ith_dc_ua = $&ith_dc_ua"
save v(strobe) v(dec) v(vd) v(thp_s) v(thn_s) i(vmthp) i(vmthn)
* Steps of at most 0.1 ns: with ngspice's own limit the reworked comparator stopped on "timestep
* too small" at a threshold step (tt with rshunt, ff_cold without; doc/failures.md F27).
tran 0.2n $&tstop 0 0.1n
let vth = v(thp_s) - v(thn_s)
let ithp = abs(i(vmthp))
let ithn = abs(i(vmthn))
* Strobe times, V_d and threshold at the sources just before each edge, dec at the logic's sample.
let ntot = nk*ncase
let ts = vector(ntot)
let vdk = vector(ntot)
let vthk = vector(ntot)
let dk = vector(ntot)
let k = 0
while k < ntot
  let kk = k + 1
  meas tran tsk when v(strobe)=vhalf rise=$&kk
  let ts[k] = tsk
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
* Trip point of each case: midpoint of the largest V_d decided 0 and the smallest decided 1.
let trip = vector(ncase)
let trip_err_mv = 0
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
  if (lo < -9) | (hi > 9)
    let errc = 99
    let trip[cs] = thc
  else
    let trip[cs] = (lo + hi)/2
    let errc = abs(trip[cs] - thc)*1000
    if lo > hi
      let errc = 99
    end
  end
  let trc = trip[cs]
  let resc = (hi - lo)*500
  echo "case $&cs tcm_v = $&tcmc vth_v = $&thc trip_v = $&trc err_mv = $&errc resolution_mv = $&resc"
  if errc > trip_err_mv
    let trip_err_mv = errc
  end
  let cs = cs + 1
end
* Decision delay at >= 1 mV from the case's trip; dec held from 5 ns after an edge to the next edge;
* threshold pin current within each case (after its first strobe; the bench's own threshold step
* at a case change charges the pins through 1 kohm and is left out).
let dec_delay_ns = 0
let dec_hold_errors = 0
let ith_max_ua = 0
let ith_q_fc = 0
let k = 0
while k < ntot
  let cs = floor(k/nk)
  let od = vdk[k] - trip[cs]
  let tsk = ts[k]
  let t0 = tsk - 0.1n
  let tr = tsk + tslot
  meas tran dmx max v(dec) from=$&t0 to=$&tr
  meas tran dmn min v(dec) from=$&t0 to=$&tr
  meas tran d0 find v(dec) at=$&t0
  let moved = (dmx gt dhalf) * (dmn lt dhalf)
  let toggled = abs((d0 gt dhalf) - dk[k]) gt 0.5
  let wrong = abs((od gt 0) - dk[k]) gt 0.5
  let del = 0
  if abs(od) >= 1m
    if wrong > 0.5
      let del = 99
    else
      if toggled > 0.5
        meas tran tdx when v(dec)=dhalf cross=1 td=$&t0
        let del = (tdx - tsk)*1e9
        let t2 = tdx + 0.2n
        meas tran emx max v(dec) from=$&t2 to=$&tr
        meas tran emn min v(dec) from=$&t2 to=$&tr
        if (emx > dhalf) & (emn < dhalf)
          let del = 99
        end
      else
        if moved > 0.5
          let del = 99
        end
      end
    end
  end
  if del > dec_delay_ns
    let dec_delay_ns = del
  end
  if k < ntot - 1
    let th0 = tsk + 5n
    let th1 = ts[k + 1] - 0.1n
    meas tran hmx max v(dec) from=$&th0 to=$&th1
    meas tran hmn min v(dec) from=$&th0 to=$&th1
    if (hmx > dhalf) & (hmn < dhalf)
      let dec_hold_errors = dec_hold_errors + 1
    end
  end
  if k - cs*nk > 0.5
    let w0 = tsk - tper + 5n
    let w1 = tsk + 5n
    meas tran ipx max ithp from=$&w0 to=$&w1
    meas tran inx max ithn from=$&w0 to=$&w1
    let imx = max(ipx, inx)*1e6
    if imx > ith_max_ua
      let ith_max_ua = imx
    end
    let wr = tsk - 0.5n
    meas tran qpx integ i(vmthp) from=$&w0 to=$&w1
    meas tran qnx integ i(vmthn) from=$&w0 to=$&w1
    meas tran ipr find i(vmthp) at=$&wr
    meas tran inr find i(vmthn) at=$&wr
    let qmx = max(abs(qpx - ipr*tper), abs(qnx - inr*tper))*1e15
    if qmx > ith_q_fc
      let ith_q_fc = qmx
    end
  end
  let k = k + 1
end
echo "trip_err_mv = $&trip_err_mv"
echo "dec_delay_ns = $&dec_delay_ns"
echo "dec_hold_errors = $&dec_hold_errors"
echo "ith_max_ua = $&ith_max_ua"
echo "ith_q_fc = $&ith_q_fc"
.endc
.end
