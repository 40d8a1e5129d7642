* gain: conversion gain of each path, held value less pedestal over the charge in the window (row conversion_gain)
*
* Windows 0 (A) and 1 (B) carry no pulse and give the pedestals. Windows 2 (A) and 3 (B) take a
* 5 pC double-exponential pulse (5 ns / 10 ns) launched so that it reaches the pins 3 ns after
* the clk edge of the window, after the switch edge at every corner (1.87 ns after the clk edge at
* ss_hot), so that no pulse puts its leading edge into the window before its own (doc/failures.md F21). The charge of a window is the integral of i(vq_n) - i(vq_p) at the
* pins between the switch edges of that path's S_int line at avdd/2 (the part of the pulse that
* arrives inside the window, review R1); window 3 also holds the spill of window 2's tail.
* gain_uv_fc = (V_held - pedestal) / Q_window, V_held = V(out_p) - V(out_n) just before the strobe.
.include stimulus.inc
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2}
ip2 far_p vss exp(0 {5p/5n} {tp + 2*twin} 5n {tp + 2*twin} 10n)
ip3 far_p vss exp(0 {5p/5n} {tp + 3*twin} 5n {tp + 3*twin} 10n)

.control
save i(vq_p) i(vq_n) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
let tstop = te0 + 111n
tran 0.2n $&tstop $&tsave 0.2n
let idiff = i(vq_n) - i(vq_p)
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
* Strobes 1..4 close windows 0..3; the held value is read 0.2 ns before each.
meas tran ts0 when v(xdut.xcore.sstb)=vhalf rise=1
meas tran ts1 when v(xdut.xcore.sstb)=vhalf rise=2
meas tran ts2 when v(xdut.xcore.sstb)=vhalf rise=3
meas tran ts3 when v(xdut.xcore.sstb)=vhalf rise=4
let ts0_m0p2 = ts0 - 0.2n
meas tran peda find vda at=$&ts0_m0p2
let ts1_m0p2 = ts1 - 0.2n
meas tran pedb find vdb at=$&ts1_m0p2
let ts2_m0p2 = ts2 - 0.2n
meas tran helda find vda at=$&ts2_m0p2
let ts3_m0p2 = ts3 - 0.2n
meas tran heldb find vdb at=$&ts3_m0p2
meas tran ta_on when v(xdut.xcore.sint_a)=vhalf rise=2
meas tran ta_off when v(xdut.xcore.sint_a)=vhalf fall=2
meas tran tb_on when v(xdut.xcore.sint_b)=vhalf rise=2
meas tran tb_off when v(xdut.xcore.sint_b)=vhalf fall=2
meas tran qa integ idiff from=$&ta_on to=$&ta_off
meas tran qb integ idiff from=$&tb_on to=$&tb_off
let gain_uv_fc = (helda - peda)/qa*1e-9
print gain_uv_fc
let gain_uv_fc = (heldb - pedb)/qb*1e-9
print gain_uv_fc
let q_window_a_pc = qa*1e12
let q_window_b_pc = qb*1e12
print q_window_a_pc q_window_b_pc peda pedb
.endc
.end
