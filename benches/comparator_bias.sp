* comparator_bias: stability and settling of the comparator's bias helper loops (own rows pm_cmp_gl,
* pm_cmp_vbp, cmp_bias_ring, cmp_bias_ramp)
*
* The comparator as it sits in ilogate_core: fed from ilogate_bias (ibc from the bias block's own
* pmos mirror output, iref 10 uA from a source with 1 Mohm), behind the mux and the sel and strobe
* level-ups, with the core's wire loads on the nets between them. The mux inputs come from the
* bias block's vcm through 50 ohm each; the threshold is 0.1 V at a CM of 1.775 V through 1 kohm a
* pin; sel and strobe are held low (1.2 V logic sources through 50 ohm). The bias block's other
* outputs drive the diodes that take them in the core (ibp: the preamp's 4 x 5u/1u, ibi_a and
* ibi_b: the integrators' 2u/2u); vcasc and vrefin carry only their wire loads.
* Loops (cells/ilogate_comparator.spice): the tail-line loop, ibc through the helper xmh onto the
* reference xmb's gate g0 and back through xmb to ibc (the line gl follows g0 through the helper's
* copy xmhg), and the fold-line loop, vbpd through xmph onto the pmos reference xmpd's gate vbp0
* and back through xmpd (vbp follows vbp0 through xmpg). Each is broken at the helper's gate wire
* (rwh: ibc to the helpers, rwph: vbpd to the helpers, 1 ohm) with Tian's two-injection probe, as
* the stability bench breaks the vrefin loop; phase margin = 180 deg + phase of the loop gain at
* its 0 dB crossing, 180 deg where the gain stays under 0 dB.
* Transients (strobe held low):
* - kick: from the operating point, 1 uA for 20 ns (20 fC) into ibc at 0.1 us; ring_mv is the
*   largest peak-to-peak of ibc and of vbpd (the loops' high-gain nodes, where an oscillation is
*   largest) from 4.1 to 5.1 us;
* - ramp: every node from 0 V (uic), avdd and dvdd ramping in 1 us as in the startup bench;
*   ramp_mv is the largest distance of gl and vbp (the lines that set the tail and fold currents)
*   from their operating point from 2 to 2.5 us, 1 to 1.5 us after the ramp.
* SPARSE 1.3, as the comparator bench: with KLU this deck's transient operating point failed
* ('timestep too small', 2026-12-24).
.options sparse
.param tcm=1.775 vthr=0.1 s0=1 tramp=1u ik=1u
.csparam tramp={tramp}

vavdd avdd 0 dc {vdd} pwl(0 {s0*vdd} {tramp} {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 {s0*dvdd} {tramp} {dvdd})
vvss vss 0 0

* Bias block, its reference and the loads of its other outputs.
iiref vss iref dc 10u
riref iref vss 1meg
xbias iref ibp ibi_a ibi_b ibc vcm vcasc vrefin avdd vss ilogate_bias
xdp1 ibp ibp vss vss sg13_hv_nmos w=5u l=1u
xdp2 ibp ibp vss vss sg13_hv_nmos w=5u l=1u
xdp3 ibp ibp vss vss sg13_hv_nmos w=5u l=1u
xdp4 ibp ibp vss vss sg13_hv_nmos w=5u l=1u
xdia ibi_a ibi_a vss vss sg13_hv_nmos w=2u l=2u
xdib ibi_b ibi_b vss vss sg13_hv_nmos w=2u l=2u
cw_vcm vcm vss 50f
cw_vcasc vcasc vss 30f
cw_ibp ibp vss 30f
cw_ibi_a ibi_a vss 30f
cw_ibi_b ibi_b vss 30f
cw_ibc ibc vss 30f

* Mux inputs from vcm through 50 ohm, with the core's integrator-output wire loads.
ra_p vcm a_p 50
ra_n vcm a_n 50
rb_p vcm b_p 50
rb_n vcm b_n 50
cw_a_p a_p vss 20f
cw_a_n a_n vss 20f
cw_b_p b_p vss 20f
cw_b_n b_n vss 20f
xmux a_p a_n b_p b_n ssel ssel_b m_p m_n avdd vss ilogate_mux
cw_m_p m_p vss 15f
cw_m_n m_n vss 15f

* sel and strobe held low through their level-ups.
vsel sel_s vss dc 0
rsel sel_s sel_a 50
vstb stb_s vss dc 0
rstb stb_s strobe 50
xlu_sel sel_a ssel ssel_b avdd dvdd vss ilogate_levelup
xlu_stb strobe sstb sstb_b avdd dvdd vss ilogate_levelup
cw_ssel ssel vss 20f
cw_ssel_b ssel_b vss 20f
cw_sstb sstb vss 20f
cw_sstb_b sstb_b vss 20f

* Threshold 0.1 V at a CM of 1.775 V, 1 kohm a pin.
vthp thp_s vss {tcm + vthr/2}
rthp thp_s vth_p 1k
vthn thn_s vss {tcm - vthr/2}
rthn thn_s vth_n 1k

xdut m_p m_n vth_p vth_n sstb sstb_b dec ibc avdd dvdd vss ilogate_comparator
cw_dec dec vss 10f
cdec dec vss 5f

* Loop probes (x = the loop's node, y = the helper's gate) and the kick into ibc.
vpg ibc xdut.ibh dc 0 ac 0
ipg 0 ibc dc 0 ac 0
vpp xdut.vbpd xdut.vbph dc 0 ac 0
ipp 0 xdut.vbpd dc 0 ac 0
ikick vss ibc dc 0 pulse(0 {ik} 100n 1n 1n 19n 1)

.include ../cells/ilogate_bias.spice
.include ../cells/ilogate_mux.spice
.include ../cells/ilogate_levelup.spice
.include ../cells/ilogate_comparator.spice

.control
alter @r.xdut.rwh[resistance]=1e12
alter @r.xdut.rwph[resistance]=1e12
setplot const
let opok = 0
op
let opok = vecmax(abs(v(xdut.gl))) eq vecmax(abs(v(xdut.gl)))
if opok = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let glop = v(xdut.gl)
let vbpop = v(xdut.vbp)
let ibcop = v(ibc)
let vbpdop = v(xdut.vbpd)
echo "operating point: ibc $&ibcop V, gl $&glop V, vbpd $&vbpdop V, vbp $&vbpop V"
set glv = "$&glop"
set vbpv = "$&vbpop"
setplot const
let gl_op = $glv
let vbp_op = $vbpv

* ---- loop gains: lp 0 = tail line (ibc -> xmh -> g0 -> xmb -> ibc), 1 = fold line (vbpd -> xmph -> vbp0 -> xmpd -> vbpd) ----
let lp = 0
while lp le 1
  if lp = 0
    alter @vpg[acmag] = 1
  else
    alter @vpp[acmag] = 1
  end
  ac dec 20 100 1e10
  set pu = $curplot
  if lp = 0
    let vxu = v(ibc)
    let ixu = i(vpg)
    alter @vpg[acmag] = 0
    alter @ipg[acmag] = 1
  else
    let vxu = v(xdut.vbpd)
    let ixu = i(vpp)
    alter @vpp[acmag] = 0
    alter @ipp[acmag] = 1
  end
  ac dec 20 100 1e10
  if lp = 0
    let vxd = v(ibc)
    let ixd = i(vpg)
    alter @ipg[acmag] = 0
  else
    let vxd = v(xdut.vbpd)
    let ixd = i(vpp)
    alter @ipp[acmag] = 0
  end
  let tl = -1/(1 - 1/(2*({$pu}.ixu*vxd - {$pu}.vxu*ixd) + {$pu}.vxu + ixd))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let t0db = tdb[0]
  let tmax = vecmax(tdb)
  if tmax lt 0
    let fu = 0
    let pm = 180
    echo "helper loop $&lp: dc gain $&t0db dB, no 0 dB crossing (largest loop gain $&tmax dB): phase margin taken as 180 deg"
  else
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=fu
    let pm = 180 + phu
    echo "helper loop $&lp: dc gain $&t0db dB, unity $&fu Hz, phase margin $&pm deg"
  end
  set pmv = "$&pm"
  setplot const
  if lp = 0
    let pm_gl_deg = $pmv
  else
    let pm_vbp_deg = $pmv
  end
  let lp = lp + 1
end
alter @r.xdut.rwh[resistance]=1
alter @r.xdut.rwph[resistance]=1

* ---- kick into ibc from the operating point ----
save v(ibc) v(xdut.vbpd) v(xdut.gl) v(xdut.vbp)
tran 1n 5.1u 0 5n
meas tran ibc_pp pp v(ibc) from=4.1u to=5.1u
meas tran vbpd_pp pp v(xdut.vbpd) from=4.1u to=5.1u
meas tran gl_pp pp v(xdut.gl) from=4.1u to=5.1u
meas tran vbp_pp pp v(xdut.vbp) from=4.1u to=5.1u
let ring_mv = max(ibc_pp, vbpd_pp)*1e3
let gl_pp_mv = gl_pp*1e3
let vbp_pp_mv = vbp_pp*1e3
echo "kick, 4.1 to 5.1 us: peak-to-peak ibc $&ibc_pp V, vbpd $&vbpd_pp V, gl $&gl_pp_mv mV, vbp $&vbp_pp_mv mV"
set ringv = "$&ring_mv"
setplot const
let ring_mv = $ringv

* ---- supply ramp from 0 V ----
alterparam ik = 0
alterparam s0 = 0
reset
save v(ibc) v(xdut.vbpd) v(xdut.gl) v(xdut.vbp)
tran 1n 2.5u 0 5n uic
meas tran glmx max v(xdut.gl) from=2u to=2.5u
meas tran glmn min v(xdut.gl) from=2u to=2.5u
meas tran vbpmx max v(xdut.vbp) from=2u to=2.5u
meas tran vbpmn min v(xdut.vbp) from=2u to=2.5u
meas tran ibcr find v(ibc) at=2.5u
let dgl = max(abs(glmx - gl_op), abs(glmn - gl_op))
let dvbp = max(abs(vbpmx - vbp_op), abs(vbpmn - vbp_op))
let ramp_mv = max(dgl, dvbp)*1e3
echo "ramp, 2 to 2.5 us: gl within $&dgl V, vbp within $&dvbp V of the operating point; ibc $&ibcr V at 2.5 us"
set rampv = "$&ramp_mv"
setplot const
let ramp_mv = $rampv

echo "pm_gl_deg = $&pm_gl_deg"
echo "pm_vbp_deg = $&pm_vbp_deg"
echo "ring_mv = $&ring_mv"
echo "ramp_mv = $&ramp_mv"
.endc
.end
