* pedestal_channel: the pedestal bench on the whole channel (ilogate with its sequencer), run outside
* CI (`make pedestal-channel`) to show that benches/pedestal.sp, which drives ilogate_core from
* 1.2 V bench sources (review V5), gives the same figure at tt with the same seeds.
*
* No pulse. The run starts from the channel's DC point (rst_n low, both integrators in reset;
* benches/stimulus.inc). The held values of windows 2 (A) and 3 (B), just before their strobes, are
* the two paths' pedestals in the second cycle after reset; ped_diff_mv = A - B, before any trim.
.include stimulus.inc
.csparam vhalf={vdd/2}

.control
save v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
let tstop = te0 + 111n
tran 0.2n $&tstop $&tsave 0.2n
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=3
let ts_m0p2 = ts - 0.2n
meas tran peda find vda at=$&ts_m0p2
meas tran ts when v(xdut.xcore.sstb)=vhalf rise=4
let ts_m0p2 = ts - 0.2n
meas tran pedb find vdb at=$&ts_m0p2
let ped_diff_mv = (peda - pedb)*1e3
print peda pedb ped_diff_mv
.endc
.end
