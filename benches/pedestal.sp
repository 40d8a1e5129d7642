* pedestal: pedestal difference between the two paths with no input (row pedestal_mismatch, 30 mismatch samples)
*
* ilogate_core without its sequencer (review V5: the sequencer's standard cells were half of each of
* the 30 runs): the six phase lines come from 1.2 V sources through 50 ohm with 100 ps edges, in the
* slot pattern that ilogate_seq makes (architecture section 2), and reach the switches through the
* core's own level-up drivers. The run starts from the DC point with both integrators in reset;
* te0 opens A's first window. No pulse. The held values of windows 2 (A) and 3 (B), just before
* their strobes, are the two paths' pedestals in the second cycle after reset; ped_diff_mv = A - B,
* before any trim. benches/pedestal_channel.sp is the same bench on the whole channel (ilogate with
* its sequencer), run outside CI (`make pedestal-channel`) to compare the two figures at tt with the
* same seeds; doc/failures.md F14 records the comparison.
.include input_network.inc
.param tslot=6.25n te0=20n tr=100p
.csparam vhalf={vdd/2}
.csparam te0={te0}

* Phase lines (slot k starts at te0 + k*tslot; one cycle is 8 slots):
* int_a slots 0-3, int_b 4-7, rst_a 6-7 and held high before te0, rst_b 2-3 and high before te0,
* sel_a 4-7, strobe in slot 5 and, from the second cycle on, slot 1.
vint_a int_a_src vss pulse(0 {dvdd} {te0} {tr} {tr} {4*tslot - tr} {8*tslot})
vint_b int_b_src vss pulse(0 {dvdd} {te0 + 4*tslot} {tr} {tr} {4*tslot - tr} {8*tslot})
vrst_a rst_a_src vss pulse({dvdd} 0 {te0} {tr} {tr} {6*tslot - tr} {8*tslot})
vrst_b rst_b_src vss pwl(0 {dvdd} {te0} {dvdd} {te0 + tr} 0 {te0 + 2*tslot} 0 {te0 + 2*tslot + tr} {dvdd}
+ {te0 + 4*tslot} {dvdd} {te0 + 4*tslot + tr} 0 {te0 + 10*tslot} 0 {te0 + 10*tslot + tr} {dvdd}
+ {te0 + 12*tslot} {dvdd} {te0 + 12*tslot + tr} 0 {te0 + 18*tslot} 0 {te0 + 18*tslot + tr} {dvdd}
+ {te0 + 20*tslot} {dvdd} {te0 + 20*tslot + tr} 0)
vsel sel_a_src vss pulse(0 {dvdd} {te0 + 4*tslot} {tr} {tr} {4*tslot - tr} {8*tslot})
vstb strobe_src vss pulse(0 {dvdd} {te0 + 5*tslot} {tr} {tr} {tslot - tr} {4*tslot})
rint_a int_a_src int_a 50
rint_b int_b_src int_b 50
rrst_a rst_a_src rst_a 50
rrst_b rst_b_src rst_b 50
rsel sel_a_src sel_a 50
rstb strobe_src strobe 50
* Each phase line carries the load of a standard-cell output's wire (as in ilogate).
cw_int_a int_a vss 10f
cw_int_b int_b vss 10f
cw_rst_a rst_a vss 10f
cw_rst_b rst_b vss 10f
cw_sel_a sel_a vss 10f
cw_strobe strobe vss 10f

xc avdd dvdd vss in_p in_n iref vth_p vth_n int_a int_b rst_a rst_b sel_a strobe dec ilogate_core
.include ../cells/ilogate_core.spice
* dec drives a standard-cell flip-flop input and its wire.
cdec dec vss 5f

.control
save v(xc.sstb) v(xc.a_p) v(xc.a_n) v(xc.b_p) v(xc.b_n)
let tstop = te0 + 111n
tran 0.2n $&tstop 0 0.2n
let vda = v(xc.a_p) - v(xc.a_n)
let vdb = v(xc.b_p) - v(xc.b_n)
meas tran ts when v(xc.sstb)=vhalf rise=3
let ts_m0p2 = ts - 0.2n
meas tran peda find vda at=$&ts_m0p2
meas tran ts when v(xc.sstb)=vhalf rise=4
let ts_m0p2 = ts - 0.2n
meas tran pedb find vdb at=$&ts_m0p2
let ped_diff_mv = (peda - pedb)*1e3
print peda pedb ped_diff_mv
.endc
.end
