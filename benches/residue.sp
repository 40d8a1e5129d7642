* residue: reset residue in each integrator's next window after a 4 ns rectangular 10 pC pulse (row residue)
*
* Windows 0 (A), 1 (B) and 2 (A) carry no pulse: the held values of 0 and 1 are the pedestals.
* Windows 3 (B) and 4 (A) each take 10 pC in a 4 ns rectangle with 0.2 ns edges, launched so that
* it reaches the pins 3 ns after the window's clk edge, after the switch edge at every corner
* (second review case 3; the switch edge comes 2.05 ns after the clk edge at ss_hot, so 1.5 ns
* split the pulse). Windows 5 (B) and 6 (A) carry no pulse: residue_mv is |held value - pedestal|
* of the same path. Every held value is read just before its strobe, which falls in the next
* window of the other path; each of those windows (1, 2, 6, 7) is quiet, because the other
* integrator's held value moves by about 1.5 mV while a 10 pC pulse swings the preamp outputs
* (the open S_int's and S_a's capacitance, extracted view: doc/failures.md F27).
* q_tested_pc is the pin charge that the tested window received between its switch edges (it must
* be the whole 10 pC); vrefin_dip_mv is the largest drop of vrefin during the pulses (review R1).
.include stimulus.inc
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
ip3 far_p vss pwl(0 0 {tp + 3*twin} 0 {tp + 3*twin + 0.2n} 2.5m {tp + 3*twin + 4n} 2.5m {tp + 3*twin + 4.2n} 0)
ip4 far_p vss pwl(0 0 {tp + 4*twin} 0 {tp + 4*twin + 0.2n} 2.5m {tp + 4*twin + 4n} 2.5m {tp + 4*twin + 4.2n} 0)

.control
save i(vq_p) i(vq_n) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n) v(xdut.xcore.vrefin)
let tstop = te0 + 186n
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
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=7
let ts_m0p2 = ts - 0.2n
meas tran nexta find vda at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=6
let ts_m0p2 = ts - 0.2n
meas tran nextb find vdb at=$&ts_m0p2
meas tran ton when v(xdut.xcore.sint_a)=vhalf rise=3
meas tran toff when v(xdut.xcore.sint_a)=vhalf fall=3
meas tran qa integ idiff from=$&ton to=$&toff
let toff_a = toff
meas tran ton when v(xdut.xcore.sint_b)=vhalf rise=2
meas tran toff when v(xdut.xcore.sint_b)=vhalf fall=2
meas tran qb integ idiff from=$&ton to=$&toff
* vrefin from a quiet window before B's pulse to the end of A's
let ton_m26 = ton - 26n
meas tran vref0 find v(xdut.xcore.vrefin) at=$&ton_m26
meas tran vrefmin min v(xdut.xcore.vrefin) from=$&ton_m26 to=$&toff_a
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
