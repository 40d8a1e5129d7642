* supply: average avdd current with the clock running and no input (row supply_current)
*
* iavdd_ma is the mean current out of the avdd source over the 100 ns (two cycles) after the first
* window opens; idvdd_ma the same for the 1.2 V logic supply.
.include stimulus.inc
.csparam t1={te0}
.csparam t2={te0 + 100n}

.control
save i(vavdd) i(vdvdd)
let tstop = te0 + 106n
tran 0.2n $&tstop $&tsave 0.2n
meas tran iavdd avg i(vavdd) from=$&t1 to=$&t2
meas tran idvdd avg i(vdvdd) from=$&t1 to=$&t2
let iavdd_ma = -iavdd*1e3
let idvdd_ma = -idvdd*1e3
print iavdd_ma idvdd_ma
.endc
.end
