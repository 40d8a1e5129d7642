* model_residue: what one integrator's reset leaves of a held value (bench model: the model's RESIDUE)
*
* Run by `python3 -m ilogate.model_bench` (a command bench) under the corner's header and cells'
* netlist; it is a short block run of one ilogate_integrator (the drawn block's extracted view where
* the netlist has it) driven as benches/integrator_block.sp drives it: each input behind the
* preamp's R_L (600 ohm) to a vcm source at avdd - 1.2 V, 10 uA into ibi, int and rst (and their
* complements) at 0/avdd with 0.2 ns edges in the channel's phases (architecture section 2): integrate
* 25 ns, hold 12.5 ns (read 6.25 ns into it, at the strobe), reset 12.5 ns. Three windows: 0 empty
* (pedestal), 1 a 4 ns rectangular current of 1.1 mA into in_p's node and out of in_n's, 0.2 ns edges (about
* 2 pC into the block, about 0.7 V held at tt, against about 1 V after the residue bench's 10 pC in the channel), 2 empty, after the
* reset that cleared window 1. Figures: res_ped_v, res_held_v (window 1), res_next_v (window 2);
* the command takes RESIDUE = (res_next_v - res_ped_v) / (res_held_v - res_ped_v).
.param tr=0.2n t0=20n twin=25n thold=12.5n trst=12.5n tcyc={twin + thold + trst}
.param t1={t0 + tcyc} t2={t0 + 2*tcyc} ipk=1.1m tp={t1 + 3n}
.csparam vhalf={vdd/2}
.csparam tread0={t0 + twin + thold/2} tread1={t1 + twin + thold/2} tread2={t2 + twin + thold/2}

vavdd avdd 0 {vdd}
vvss vss 0 0
vcmr vcmr vss {vdd - 1.2}
iibi avdd ibi dc 10u

* preamp stand-in: R_L to the CM source and a pulse current source at each input node
rlp in_p vcmr 600
rln in_n vcmr 600
ipp vcmr in_p pwl(0 0 {tp} 0 {tp + tr} {ipk} {tp + 4n} {ipk} {tp + 4n + tr} 0)
ipn in_n vcmr pwl(0 0 {tp} 0 {tp + tr} {ipk} {tp + 4n} {ipk} {tp + 4n + tr} 0)

* phases: reset until t0, then for trst before t1 and before t2; int high in each window
vrst rst vss pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {t1 - trst} 0 {t1 - trst + tr} {vdd} {t1} {vdd} {t1 + tr} 0
+ {t2 - trst} 0 {t2 - trst + tr} {vdd} {t2} {vdd} {t2 + tr} 0)
vrstb rst_b vss pwl(0 0 {t0} 0 {t0 + tr} {vdd} {t1 - trst} {vdd} {t1 - trst + tr} 0 {t1} 0 {t1 + tr} {vdd}
+ {t2 - trst} {vdd} {t2 - trst + tr} 0 {t2} 0 {t2 + tr} {vdd})
vint int vss pwl(0 0 {t0} 0 {t0 + tr} {vdd} {t0 + twin} {vdd} {t0 + twin + tr} 0 {t1} 0 {t1 + tr} {vdd}
+ {t1 + twin} {vdd} {t1 + twin + tr} 0 {t2} 0 {t2 + tr} {vdd} {t2 + twin} {vdd} {t2 + twin + tr} 0)
vintb int_b vss pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {t0 + twin} 0 {t0 + twin + tr} {vdd} {t1} {vdd} {t1 + tr} 0
+ {t1 + twin} 0 {t1 + twin + tr} {vdd} {t2} {vdd} {t2 + tr} 0 {t2 + twin} 0 {t2 + twin + tr} {vdd})

* fo_p/fo_n joined to out_p/out_n at the instance, as ilogate_core joins them; the mux and comparator
* inputs behind the outputs, about 0.1 pF each
xdut in_p in_n out_p out_n out_p out_n vcmr int int_b rst rst_b ibi avdd vss ilogate_integrator
clp out_p vss 100f
cln out_n vss 100f

.control
save v(out_p) v(out_n)
let tstop = tread2 + 0.5n
tran 0.05n $&tstop
let vd = v(out_p) - v(out_n)
meas tran res_ped_v find vd at=$&tread0
meas tran res_held_v find vd at=$&tread1
meas tran res_next_v find vd at=$&tread2
echo "res_ped_v = $&res_ped_v"
echo "res_held_v = $&res_held_v"
echo "res_next_v = $&res_next_v"
.endc
.end
