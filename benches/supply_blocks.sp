* supply_blocks: the avdd and dvdd currents of each block, with the clock running and no input
*
* Run by `python3 -m ilogate.supply_blocks benches/supply_blocks.sp` (a command bench, outside CI:
* signoff/checks/ilogate_supply_blocks.toml, `make supply-blocks`). The command rewrites the two
* upper levels (cells/ilogate.spice, cells/ilogate_core.spice) so that each block instance takes its
* avdd and dvdd through a 0 V source of its own (vsa_INSTANCE, vsd_INSTANCE in the instance's parent),
* and swaps the stimulus's includes of those two levels for the rewritten copy; the circuit and its
* stimulus are otherwise the supply bench's (benches/supply.sp): same transient, same 100 ns window
* (two cycles from the first window's opening). Each figure is the mean current into the block's
* supply pin; iavdd_ma and idvdd_ma are the supply sources' own, as in the supply bench. The command
* checks that the blocks add up to the supply sources (to 0.1% or 1 uA) and that the list below
* names every block that has a supply pin.
* SPARSE 1.3 for this deck whatever the configuration selects: with the sense sources, KLU's operating
* point from scratch fails at tt (singular matrix, then gmin and source stepping fail; signoff sim,
* 2026-12-24, doc/failures.md F30), while the same circuit without them converges; Sparse 1.3 finds it.
.options sparse
.include stimulus.inc
.csparam t1={te0}
.csparam t2={te0 + 100n}

.control
save i(vavdd) i(vdvdd)
+ i(v.xdut.xcore.vsa_xbias) i(v.xdut.xcore.vsa_xpre) i(v.xdut.xcore.vsa_xinta) i(v.xdut.xcore.vsa_xintb)
+ i(v.xdut.xcore.vsa_xmux) i(v.xdut.xcore.vsa_xcmp) i(v.xdut.xcore.vsd_xcmp)
+ i(v.xdut.xcore.vsa_xlu_ia) i(v.xdut.xcore.vsd_xlu_ia) i(v.xdut.xcore.vsa_xlu_ib) i(v.xdut.xcore.vsd_xlu_ib)
+ i(v.xdut.xcore.vsa_xlu_ra) i(v.xdut.xcore.vsd_xlu_ra) i(v.xdut.xcore.vsa_xlu_rb) i(v.xdut.xcore.vsd_xlu_rb)
+ i(v.xdut.xcore.vsa_xlu_sel) i(v.xdut.xcore.vsd_xlu_sel) i(v.xdut.xcore.vsa_xlu_stb) i(v.xdut.xcore.vsd_xlu_stb)
+ i(v.xdut.vsd_xseq)
let tstop = te0 + 106n
tran 0.2n $&tstop $&tsave 0.2n
meas tran iavdd avg i(vavdd) from=$&t1 to=$&t2
meas tran idvdd avg i(vdvdd) from=$&t1 to=$&t2
meas tran a_xbias avg i(v.xdut.xcore.vsa_xbias) from=$&t1 to=$&t2
meas tran a_xpre avg i(v.xdut.xcore.vsa_xpre) from=$&t1 to=$&t2
meas tran a_xinta avg i(v.xdut.xcore.vsa_xinta) from=$&t1 to=$&t2
meas tran a_xintb avg i(v.xdut.xcore.vsa_xintb) from=$&t1 to=$&t2
meas tran a_xmux avg i(v.xdut.xcore.vsa_xmux) from=$&t1 to=$&t2
meas tran a_xcmp avg i(v.xdut.xcore.vsa_xcmp) from=$&t1 to=$&t2
meas tran d_xcmp avg i(v.xdut.xcore.vsd_xcmp) from=$&t1 to=$&t2
meas tran a_xlu_ia avg i(v.xdut.xcore.vsa_xlu_ia) from=$&t1 to=$&t2
meas tran d_xlu_ia avg i(v.xdut.xcore.vsd_xlu_ia) from=$&t1 to=$&t2
meas tran a_xlu_ib avg i(v.xdut.xcore.vsa_xlu_ib) from=$&t1 to=$&t2
meas tran d_xlu_ib avg i(v.xdut.xcore.vsd_xlu_ib) from=$&t1 to=$&t2
meas tran a_xlu_ra avg i(v.xdut.xcore.vsa_xlu_ra) from=$&t1 to=$&t2
meas tran d_xlu_ra avg i(v.xdut.xcore.vsd_xlu_ra) from=$&t1 to=$&t2
meas tran a_xlu_rb avg i(v.xdut.xcore.vsa_xlu_rb) from=$&t1 to=$&t2
meas tran d_xlu_rb avg i(v.xdut.xcore.vsd_xlu_rb) from=$&t1 to=$&t2
meas tran a_xlu_sel avg i(v.xdut.xcore.vsa_xlu_sel) from=$&t1 to=$&t2
meas tran d_xlu_sel avg i(v.xdut.xcore.vsd_xlu_sel) from=$&t1 to=$&t2
meas tran a_xlu_stb avg i(v.xdut.xcore.vsa_xlu_stb) from=$&t1 to=$&t2
meas tran d_xlu_stb avg i(v.xdut.xcore.vsd_xlu_stb) from=$&t1 to=$&t2
meas tran d_xseq avg i(v.xdut.vsd_xseq) from=$&t1 to=$&t2
* The supply sources deliver negative current (into their + node); the senses carry it positive
* from the supply net into the block.
let iavdd_ma = -iavdd*1e3
let idvdd_ma = -idvdd*1e3
let avdd_bias_ma = a_xbias*1e3
let avdd_preamp_ma = a_xpre*1e3
let avdd_integrator_a_ma = a_xinta*1e3
let avdd_integrator_b_ma = a_xintb*1e3
let avdd_mux_ma = a_xmux*1e3
let avdd_comparator_ma = a_xcmp*1e3
let dvdd_comparator_ma = d_xcmp*1e3
let avdd_levelups_ma = (a_xlu_ia + a_xlu_ib + a_xlu_ra + a_xlu_rb + a_xlu_sel + a_xlu_stb)*1e3
let dvdd_levelups_ma = (d_xlu_ia + d_xlu_ib + d_xlu_ra + d_xlu_rb + d_xlu_sel + d_xlu_stb)*1e3
let dvdd_seq_ma = d_xseq*1e3
echo "iavdd_ma = $&iavdd_ma"
echo "idvdd_ma = $&idvdd_ma"
echo "avdd_bias_ma = $&avdd_bias_ma"
echo "avdd_preamp_ma = $&avdd_preamp_ma"
echo "avdd_integrator_a_ma = $&avdd_integrator_a_ma"
echo "avdd_integrator_b_ma = $&avdd_integrator_b_ma"
echo "avdd_mux_ma = $&avdd_mux_ma"
echo "avdd_comparator_ma = $&avdd_comparator_ma"
echo "avdd_levelups_ma = $&avdd_levelups_ma"
echo "dvdd_comparator_ma = $&dvdd_comparator_ma"
echo "dvdd_levelups_ma = $&dvdd_levelups_ma"
echo "dvdd_seq_ma = $&dvdd_seq_ma"
.endc
.end
