* stability: loop gain and phase margin of the integrators' loops and of the vrefin regulator
* (rows pm_integrate, pm_reset, pm_common_mode; own rows pm_vrefin and vbc_op; review R5, C1, second
* review case 2)
*
* ilogate_core with its phase lines held by sources at logic levels, both input networks connected;
* every operating point comes from `op` from scratch (the core has a DC point at every corner, review
* C1). Each is checked (review R5): V_BE of one npn a side of the preamp pair and of both FDA
* pairs between 0.6 and 0.95 V and each pair's two sides within 5 mV (about 20% of current), else
* the deck stops with an error and the run fails (node voltages only, so that the check reads the
* extracted blocks as well as the schematics). vbc_max_v is the largest base-collector
* voltage of the npns of the signal path (preamp pair, both FDA pairs, comparator pairs, vrefin
* follower) over the operating points: at most 0.3 V (review C1).
* Loop probes (Tian's two-injection method, exact with the loading on both sides): the core's wire
* estimate from each FDA output (integrator port fo_p / fo_n) to its output node (out_p / out_n),
* rwa_p, rwa_n, rwb_p, rwb_n (1 ohm), is opened and a 0 V source from fo to out carries a voltage
* injection, a current source into fo a current injection. Antiphase
* injection on the two sides gives the differential loop, in-phase the common-mode loop.
* Integrate state: S_int closed, S_rst open; a 1 MH inductor across each C_f (bench element, open
* above 1 Hz) gives the reset state's DC point. Reset state: S_rst closed, S_int open. The vrefin
* loop is broken at rwv (the flipped follower's gate wire) with the same probe, at rest and while
* the bench draws 3 mA from vrefin (the peak that a 10 pC, 4 ns pulse returns through R_T).
* Phase margin = 180 deg + phase of the loop gain where it crosses 0 dB; a loop whose gain stays under
* 0 dB over the whole sweep (the reset loop at the fast, cold corners comes near it) has no crossing
* and cannot oscillate: its margin is taken as 180 deg and printed as such.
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

* Probes of integrator A and B (x = FDA output side, y = output node side).
vpa_p xc.fa_p xc.a_p dc 0 ac 0
ipa_p 0 xc.fa_p dc 0 ac 0
vpa_n xc.fa_n xc.a_n dc 0 ac 0
ipa_n 0 xc.fa_n dc 0 ac 0
vpb_p xc.fb_p xc.b_p dc 0 ac 0
ipb_p 0 xc.fb_p dc 0 ac 0
vpb_n xc.fb_n xc.b_n dc 0 ac 0
ipb_n 0 xc.fb_n dc 0 ac 0
* DC-only paths across each C_f (vg_p to out_n, vg_n to out_p).
lfa_p xc.xinta.vg_p xc.a_n 1meg
lfa_n xc.xinta.vg_n xc.a_p 1meg
lfb_p xc.xintb.vg_p xc.b_n 1meg
lfb_n xc.xintb.vg_n xc.b_p 1meg
* Probe of the vrefin loop and the 3 mA load.
vpv xc.xbias.y xc.xbias.yg dc 0 ac 0
ipv 0 xc.xbias.y dc 0 ac 0
ivload xc.vrefin vss dc 0

.control
alter @r.xc.rwa_p[resistance]=1e12
alter @r.xc.rwa_n[resistance]=1e12
alter @r.xc.rwb_p[resistance]=1e12
alter @r.xc.rwb_n[resistance]=1e12
alter @r.xc.xbias.rwv[resistance]=1e12
* Control vectors live in the const plot, which every analysis plot sees; results are carried
* out of an analysis plot through string variables.
* Every op is checked through opok, set to 0 in const before it: a failed op leaves a new plot with
* empty vectors, the test expression on it fails and opok stays 0; a NaN solution reads 0 too. The
* deck then stops with an error (a failed operating point is never read from an older plot).
setplot const
let vbc_max_v = -1
let st = 1
* state 1: both integrators in reset; state 2: both integrating (DC point held by the inductors)
while st le 2
  if st = 1
    alter @vint_a[dc] = 0
    alter @vint_b[dc] = 0
    alter @vrst_a[dc] = $&dv
    alter @vrst_b[dc] = $&dv
  else
    alter @vint_a[dc] = $&dv
    alter @vint_b[dc] = $&dv
    alter @vrst_a[dc] = 0
    alter @vrst_b[dc] = 0
  end
  setplot const
  let opok = 0
  op
  let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
  if opok = 0
    echo "Error: the operating point did not converge"
    quit 1
  end
  * operating point check (R5): V_BE of one npn a side of each pair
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
  let good = (vp1 gt 0.6) and (vp1 lt 0.95) and (vp2 gt 0.6) and (vp2 lt 0.95) and (abs(vp1 - vp2) lt 5m)
  let good = good and (va1 gt 0.6) and (va1 lt 0.95) and (va2 gt 0.6) and (va2 lt 0.95) and (abs(va1 - va2) lt 5m)
  let good = good and (vb1 gt 0.6) and (vb1 lt 0.95) and (vb2 gt 0.6) and (vb2 lt 0.95) and (abs(vb1 - vb2) lt 5m)
  if good = 0
    echo "Error: operating point check failed in state $&st (an input pair is off or unbalanced)"
    quit 1
  end
  * base-collector voltages of the signal path's npns at this operating point (review C1)
  let vbc = vector(13)
  let vbc[0] = v(in_p) - v(xc.xpre.cp)
  let vbc[1] = v(in_n) - v(xc.xpre.cn)
  let vbc[2] = v(xc.xinta.vs_p) - v(xc.xinta.colp)
  let vbc[3] = v(xc.xinta.vs_n) - v(xc.xinta.coln)
  let vbc[4] = v(xc.xintb.vs_p) - v(xc.xintb.colp)
  let vbc[5] = v(xc.xintb.vs_n) - v(xc.xintb.coln)
  let vbc[6] = v(xc.xbias.vbn) - v(xc.xbias.c1)
  let vbc[7] = v(xc.m_p) - v(xc.xcmp.c_sp)
  let vbc[8] = v(xc.m_n) - v(xc.xcmp.c_sn)
  let vbc[9] = v(vth_p) - v(xc.xcmp.c_tp)
  let vbc[10] = v(vth_n) - v(xc.xcmp.c_tn)
  let vbc[11] = v(xc.xcmp.o_a) - v(xc.xcmp.c2a)
  let vbc[12] = v(xc.xcmp.o_b) - v(xc.xcmp.c2b)
  let vbcm = vecmax(vbc)
  echo "state $&st: largest V_BC $&vbcm V (preamp, FDA A, FDA B, vrefin follower, comparator signal, threshold and stage-2 pairs: $&vbc)"
  set vbcv = "$&vbcm"
  setplot const
  if $vbcv gt vbc_max_v
    let vbc_max_v = $vbcv
  end
  * path 0 = A, 1 = B; mode 0 = differential (antiphase injection), 1 = common mode (in phase)
  let path = 0
  while path le 1
    let mode = 0
    while mode le 1
      let ph = 180*(1 - mode)
      if path = 0
        alter @vpa_p[acmag] = 1
        alter @vpa_n[acmag] = 1
        alter @vpa_n[acphase] = $&ph
      else
        alter @vpb_p[acmag] = 1
        alter @vpb_n[acmag] = 1
        alter @vpb_n[acphase] = $&ph
      end
      ac dec 20 1e4 1e10
      set pu = $curplot
      if path = 0
        let vxu = v(xc.fa_p)
        let ixu = i(vpa_p)
        alter @vpa_p[acmag] = 0
        alter @vpa_n[acmag] = 0
        alter @vpa_n[acphase] = 0
        alter @ipa_p[acmag] = 1
        alter @ipa_n[acmag] = 1
        alter @ipa_n[acphase] = $&ph
      else
        let vxu = v(xc.fb_p)
        let ixu = i(vpb_p)
        alter @vpb_p[acmag] = 0
        alter @vpb_n[acmag] = 0
        alter @vpb_n[acphase] = 0
        alter @ipb_p[acmag] = 1
        alter @ipb_n[acmag] = 1
        alter @ipb_n[acphase] = $&ph
      end
      ac dec 20 1e4 1e10
      if path = 0
        let vxd = v(xc.fa_p)
        let ixd = i(vpa_p)
        alter @ipa_p[acmag] = 0
        alter @ipa_n[acmag] = 0
        alter @ipa_n[acphase] = 0
      else
        let vxd = v(xc.fb_p)
        let ixd = i(vpb_p)
        alter @ipb_p[acmag] = 0
        alter @ipb_n[acmag] = 0
        alter @ipb_n[acphase] = 0
      end
      let tl = -1/(1 - 1/(2*({$pu}.ixu*vxd - {$pu}.vxu*ixd) + {$pu}.vxu + ixd))
      let tdb = db(tl)
      let tph = 180/pi*cph(tl)
      let t0db = tdb[0]
      let tmax = vecmax(tdb)
      if tmax lt 0
        * no 0 dB crossing: |T| < 1 over the whole sweep, so the loop cannot oscillate (Nyquist,
        * small-gain); the phase margin is taken as 180 deg and the line says so
        let fu = 0
        let pm = 180
        echo "loop state $&st path $&path mode $&mode: dc gain $&t0db dB, no 0 dB crossing (largest loop gain $&tmax dB): phase margin taken as 180 deg"
      else
        meas ac fu when tdb=0 fall=1
        meas ac phu find tph at=fu
        let pm = 180 + phu
        echo "loop state $&st path $&path mode $&mode: dc gain $&t0db dB, unity $&fu Hz, phase margin $&pm deg"
      end
      set pmv = "$&pm"
      set fuv = "$&fu"
      setplot const
      if st = 1 and mode = 0 and path = 0
        let pm_rst_deg_a = $pmv
      end
      if st = 1 and mode = 0 and path = 1
        let pm_rst_deg_b = $pmv
      end
      if st = 2 and mode = 0 and path = 0
        let pm_int_deg_a = $pmv
        let fu_int_mhz_a = $fuv/1e6
      end
      if st = 2 and mode = 0 and path = 1
        let pm_int_deg_b = $pmv
        let fu_int_mhz_b = $fuv/1e6
      end
      if st = 1 and mode = 1 and path = 0
        let pm_cm_rst_a = $pmv
      end
      if st = 1 and mode = 1 and path = 1
        let pm_cm_rst_b = $pmv
      end
      if st = 2 and mode = 1 and path = 0
        let pm_cm_int_a = $pmv
      end
      if st = 2 and mode = 1 and path = 1
        let pm_cm_int_b = $pmv
      end
      let mode = mode + 1
    end
    let path = path + 1
  end
  let st = st + 1
end

* ---- vrefin regulator, integrators in reset: at rest and sourcing 3 mA ----
alter @vint_a[dc] = 0
alter @vint_b[dc] = 0
alter @vrst_a[dc] = $&dv
alter @vrst_b[dc] = $&dv
* The 3 mA load is reached in 1 mA steps, each operating point starting from the last.
let ld = 0
while ld le 1
  if ld = 1
    alter @ivload[dc] = 1m
    setplot const
    let opok = 0
    op
    let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
    if opok = 0
      echo "Error: the operating point did not converge"
      quit 1
    end
    alter @ivload[dc] = 2m
    setplot const
    let opok = 0
    op
    let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
    if opok = 0
      echo "Error: the operating point did not converge"
      quit 1
    end
  end
  let iload = 3m*ld
  alter @ivload[dc] = $&iload
  setplot const
  let opok = 0
  op
  let opok = vecmax(abs(v(xc.vrefin))) eq vecmax(abs(v(xc.vrefin)))
  if opok = 0
    echo "Error: the operating point did not converge"
    quit 1
  end
  let vref = v(xc.vrefin)
  set vrefv = "$&vref"
  alter @vpv[acmag] = 1
  ac dec 20 1e4 1e10
  set pu = $curplot
  let vxu = v(xc.xbias.y)
  let ixu = i(vpv)
  alter @vpv[acmag] = 0
  alter @ipv[acmag] = 1
  ac dec 20 1e4 1e10
  let vxd = v(xc.xbias.y)
  let ixd = i(vpv)
  alter @ipv[acmag] = 0
  let tl = -1/(1 - 1/(2*({$pu}.ixu*vxd - {$pu}.vxu*ixd) + {$pu}.vxu + ixd))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let t0db = tdb[0]
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  echo "vrefin loop, load $&ld x 3 mA: vrefin $vrefv V, dc gain $&t0db dB, unity $&fu Hz, phase margin $&pm deg"
  set pmv = "$&pm"
  setplot const
  if ld = 0
    let pm_vrefin_rest = $pmv
  else
    let pm_vrefin_3ma = $pmv
  end
  let ld = ld + 1
end
alter @ivload[dc] = 0

let pm_cm_deg_a = min(pm_cm_rst_a, pm_cm_int_a)
let pm_cm_deg_b = min(pm_cm_rst_b, pm_cm_int_b)
let pm_vrefin_deg = min(pm_vrefin_rest, pm_vrefin_3ma)
* Figures, once per path (A then B) where the row has two.
echo "pm_int_deg = $&pm_int_deg_a"
echo "pm_int_deg = $&pm_int_deg_b"
echo "pm_rst_deg = $&pm_rst_deg_a"
echo "pm_rst_deg = $&pm_rst_deg_b"
echo "pm_cm_deg = $&pm_cm_deg_a"
echo "pm_cm_deg = $&pm_cm_deg_b"
echo "fu_int_mhz = $&fu_int_mhz_a"
echo "fu_int_mhz = $&fu_int_mhz_b"
echo "pm_vrefin_deg = $&pm_vrefin_deg"
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
