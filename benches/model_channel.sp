* model_channel: the channel transient that the model bench fits and checks (bench model, row model_agreement)
*
* Run by `python3 -m ilogate.model_bench` (a command bench) under the corner's header and cells'
* netlist (ilogate.spicerun), starting from the channel's DC operating point like benches/gain.sp.
* Six windows with the gain bench's timing (stimulus.inc; pulses reach the pins 3 ns after the clk
* edge of their window, after the switch edge at every corner):
*   window 0 (A), 1 (B): no pulse; the held values are the pedestals P_A, P_B;
*   window 2 (A), 3 (B): 5 pC, 5 ns / 10 ns double exponential; the model's gains are fitted here;
*   window 4 (A), 5 (B): 2 pC, same shape; the model is checked here (not used in the fit); each also
*   holds the tail of the window before it (about 0.9 pC in window 4) and A's window 4 follows A's
*   reset after 5 pC.
* The deck prints, per window k (0 to 5): held_k, the differential output of its path 0.2 ns before
* its strobe; ton_k, toff_k, its path's S_int control line at avdd/2; tclk_on_k, tclk_off_k, the
* clk pin's rising edges at dvdd/2 that open and close it (the model's window delay is fitted from
* these). It writes the pin currents, current into the chip at each pin (i(vq_p), i(vq_n)), at
* every time point to model_pins.txt (columns: time, i(vq_p), time, i(vq_n)); the command computes
* each window's charge from that file.
.include stimulus.inc
.param tp={te0 + 3n - tline}
.csparam vhalf={vdd/2} dhalf={dvdd/2}
ip2 far_p vss exp(0 {5p/5n} {tp + 2*twin} 5n {tp + 2*twin} 10n)
ip3 far_p vss exp(0 {5p/5n} {tp + 3*twin} 5n {tp + 3*twin} 10n)
ip4 far_p vss exp(0 {2p/5n} {tp + 4*twin} 5n {tp + 4*twin} 10n)
ip5 far_p vss exp(0 {2p/5n} {tp + 5*twin} 5n {tp + 5*twin} 10n)

.control
save i(vq_p) i(vq_n) v(clk) v(xdut.xcore.sint_a) v(xdut.xcore.sint_b) v(xdut.xcore.sstb) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
let tstop = te0 + 162n
tran 0.2n $&tstop $&tsave 0.2n
let vda = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let vdb = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
wrdata model_pins.txt i(vq_p) i(vq_n)
* Window k is closed by strobe k + 1 and opened by S_int's rising edge (k/2 + 1) of its path; its clk
* edges are rising edges 4 + 4k (opens) and 8 + 4k (closes) of the clk pin (te0 = tc0 + 3 slots).
let k = 0
while k < 6
  let ks = k + 1
  meas tran tsk when v(xdut.xcore.sstb)=vhalf rise=$&ks
  let tr = tsk - 0.2n
  let ke = floor(k/2) + 1
  let kon = 4 + 4*k
  let koff = 8 + 4*k
  meas tran tck_on when v(clk)=dhalf rise=$&kon
  meas tran tck_off when v(clk)=dhalf rise=$&koff
  if k - 2*floor(k/2) < 0.5
    meas tran hk find vda at=$&tr
    meas tran tonk when v(xdut.xcore.sint_a)=vhalf rise=$&ke
    meas tran toffk when v(xdut.xcore.sint_a)=vhalf fall=$&ke
  else
    meas tran hk find vdb at=$&tr
    meas tran tonk when v(xdut.xcore.sint_b)=vhalf rise=$&ke
    meas tran toffk when v(xdut.xcore.sint_b)=vhalf fall=$&ke
  end
  echo "held_$&k = $&hk"
  echo "ton_$&k = $&tonk"
  echo "toff_$&k = $&toffk"
  echo "tclk_on_$&k = $&tck_on"
  echo "tclk_off_$&k = $&tck_off"
  let k = k + 1
end
.endc
.end
