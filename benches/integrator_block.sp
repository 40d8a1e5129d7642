* integrator_block: charge gain of one ilogate_integrator alone (row integrator_charge_gain of signoff/ilogate_integrator.toml)
*
* The block as the channel drives it, from ideal sources: each input behind the preamp's R_L (600 ohm) to a
* vcm source at avdd - 1.2 V, vcm from that source, 10 uA into ibi, int/rst (and their complements) at 0/avdd
* with 0.2 ns edges in the channel's phases (architecture section 2): reset 12.5 ns, opened at the edge that
* closes S_int; integrate 25 ns; hold, read 6.25 ns into the hold (the strobe). Window 0 has no pulse and gives
* the pedestal; window 1 takes a differential trapezoid current (+i into in_p's node, -i out of in_n's), of
* which about a third enters the block (R_L / (R_L + R_in)). The charge is integrated at the block's pins
* (ammeters vq_p, vq_n) between the int edges at avdd/2; gain_uv_fc = (V_d held 1 - V_d held 0) / Q_1, with
* Q = integral of i(in_p) - i(in_n): 1/C_f = 333 uV/fC less the FDA's finite-gain loss.
.param tr=0.2n t0=20n twin=25n thold=12.5n trst=12.5n
.param t1={t0 + twin + thold + trst}
.param ipk=330u tp={t1 + 3n}
.csparam vhalf={vdd/2}
.csparam tread0={t0 + twin + thold/2}
.csparam tread1={t1 + twin + thold/2}

vavdd avdd 0 {vdd}
vvss vss 0 0
vcmr vcmr vss {vdd - 1.2}
iibi avdd ibi dc 10u

* preamp stand-in: R_L to the CM source, a pulse current source, the pin ammeters
rlp srcp vcmr 600
rln srcn vcmr 600
ipp vcmr srcp pwl(0 0 {tp} 0 {tp + 1n} {ipk} {tp + 9n} {ipk} {tp + 10n} 0)
ipn srcn vcmr pwl(0 0 {tp} 0 {tp + 1n} {ipk} {tp + 9n} {ipk} {tp + 10n} 0)
vq_p srcp in_p dc 0
vq_n srcn in_n dc 0

* phases: rst high (reset) until t0, again from t0 + twin + thold for trst; int high for each window
vrst rst vss pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {t1 - trst} 0 {t1 - trst + tr} {vdd} {t1} {vdd} {t1 + tr} 0)
vrstb rst_b vss pwl(0 0 {t0} 0 {t0 + tr} {vdd} {t1 - trst} {vdd} {t1 - trst + tr} 0 {t1} 0 {t1 + tr} {vdd})
vint int vss pwl(0 0 {t0} 0 {t0 + tr} {vdd} {t0 + twin} {vdd} {t0 + twin + tr} 0 {t1} 0 {t1 + tr} {vdd} {t1 + twin} {vdd} {t1 + twin + tr} 0)
vintb int_b vss pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {t0 + twin} 0 {t0 + twin + tr} {vdd} {t1} {vdd} {t1 + tr} 0 {t1 + twin} 0 {t1 + twin + tr} {vdd})

* fo_p/fo_n (the FDA outputs) joined to out_p/out_n at the instance, as ilogate_core joins them (there through its wire estimate)
xdut in_p in_n out_p out_n out_p out_n vcmr int int_b rst rst_b ibi avdd vss ilogate_integrator
* the mux and comparator inputs behind the outputs, about 0.1 pF each
clp out_p vss 100f
cln out_n vss 100f
.include ../cells/ilogate_integrator.spice

.control
save i(vq_p) i(vq_n) v(int) v(out_p) v(out_n)
let tstop = tread1 + 0.5n
tran 0.05n $&tstop
let idiff = i(vq_p) - i(vq_n)
let vd = v(out_p) - v(out_n)
meas tran ped find vd at=$&tread0
meas tran held find vd at=$&tread1
meas tran ton0 when v(int)=vhalf rise=1
meas tran toff0 when v(int)=vhalf fall=1
meas tran ton1 when v(int)=vhalf rise=2
meas tran toff1 when v(int)=vhalf fall=2
meas tran q0 integ idiff from=$&ton0 to=$&toff0
meas tran q1 integ idiff from=$&ton1 to=$&toff1
let gain_uv_fc = (held - ped)/q1*1e-9
let q_window_pc = q1*1e12
let q_ped_fc = q0*1e15
let ped_mv = ped*1e3
let vcm_out_v = (v(out_p)[length(vd)-1] + v(out_n)[length(vd)-1])/2
print gain_uv_fc q_window_pc q_ped_fc ped_mv vcm_out_v
.endc
.end
