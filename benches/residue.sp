* residue: reset residue in each integrator's next window after a 4 ns rectangular 10 pC pulse (row residue)
*
* Windows 0 (A) and 1 (B) carry no pulse: their held values are the pedestals. Windows 2 (A) and
* 3 (B) each take 10 pC in a 4 ns rectangle with 0.2 ns edges, launched so that it reaches the pins
* 3 ns after the window's clk edge, after the switch edge at every corner (second review case 3;
* the switch edge comes 2.05 ns after the clk edge at ss_hot, so 1.5 ns split the pulse).
* Windows 4 (A) and 5 (B) carry no pulse: residue_mv is |held value - pedestal| of the same path.
* q_tested_pc is the pin charge that the tested window received between its switch edges (it must
* be the whole 10 pC); vrefin_dip_mv is the largest drop of vrefin during the pulses (review R1).
.include stimulus.inc
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
ip2 far_p vss pwl(0 0 {tp + 2*twin} 0 {tp + 2*twin + 0.2n} 2.5m {tp + 2*twin + 4n} 2.5m {tp + 2*twin + 4.2n} 0)
ip3 far_p vss pwl(0 0 {tp + 3*twin} 0 {tp + 3*twin + 0.2n} 2.5m {tp + 3*twin + 4n} 2.5m {tp + 3*twin + 4.2n} 0)

.control
save i(vq_p) i(vq_n) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n) v(xdut.xcore.vrefin)
let tstop = te0 + 161n
tran 0.2n $&tstop $&tsave 0.2n
let idiff = i(vq_n) - i(vq_p)
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=1
let ts_m0p2 = ts - 0.2n
meas tran peda find vda at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=2
let ts_m0p2 = ts - 0.2n
meas tran pedb find vdb at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=5
let ts_m0p2 = ts - 0.2n
meas tran nexta find vda at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=6
let ts_m0p2 = ts - 0.2n
meas tran nextb find vdb at=$&ts_m0p2
meas tran ton when v(xdut.xcore.sint_a)=vhalf rise=2
meas tran toff when v(xdut.xcore.sint_a)=vhalf fall=2
meas tran qa integ idiff from=$&ton to=$&toff
meas tran ton when v(xdut.xcore.sint_b)=vhalf rise=2
meas tran toff when v(xdut.xcore.sint_b)=vhalf fall=2
meas tran qb integ idiff from=$&ton to=$&toff
let ton_m26 = ton - 26n
meas tran vref0 find v(xdut.xcore.vrefin) at=$&ton_m26
let ton_m26 = ton - 26n
meas tran vrefmin min v(xdut.xcore.vrefin) from=$&ton_m26 to=$&toff
let residue_mv = abs(nexta - peda)*1e3
print residue_mv
let residue_mv = abs(nextb - pedb)*1e3
print residue_mv
let q_tested_pc = qa*1e12
print q_tested_pc
let q_tested_pc = qb*1e12
print q_tested_pc
let vrefin_dip_mv = (vref0 - vrefmin)*1e3
print vrefin_dip_mv peda pedb
.endc
.end
