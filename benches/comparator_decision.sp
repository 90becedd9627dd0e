comparator decision time at 0.05 mV overdrive
.option num_threads=1
.param overdrive=50u
.csparam half={vdd/2}

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vss vss 0 0

* Step the input from 10 mV on the far side to the overdrive at 10 ns, so that the
* first strobe leaves dec in the opposite state and the second must flip it.
* Both inputs see the integrator output's source, 1 kohm and CL (1 pF), so that the
* common-mode kickback at the strobe stays common.
vin in_s 0 pwl(0 {0.6 - 10m*sgn(overdrive)} 10n {0.6 - 10m*sgn(overdrive)} 10.05n {0.6 + overdrive})
rin in_s in 1k
xcl in vss cap_cmim w=25.76u l=25.76u
vref ref_s 0 0.6
rref ref_s ref 1k
xcr ref vss cap_cmim w=25.76u l=25.76u

* strobes at 2 ns and 30 ns, one 5 ns tick each
vclk clk_s 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
rclk clk_s clk 100

* comparator with its preamplifier bias, loaded by the sequencer input
xbias vdd vss vbn vbp vcn vcp bias
xdut vdd vss in ref clk dec vbn comparator
xwdec dec vss cparasitic c=10f

.save v(clk) v(dec)
.tran 5p 40n

.control
set num_threads=1
set wrong_pos = 1
set wrong_neg = 1

* positive overdrive
run
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_dec when v(dec)=$&half td=29n cross=1
meas tran dec_end find v(dec) at=39n
let decision = (t_dec - t_clk) * 1e9
set decision_ns = "$&decision"
if dec_end > half
  set wrong_pos = 0
end

* negative overdrive
alterparam overdrive=-50u
reset
run
meas tran dec_end_neg find v(dec) at=39n
if dec_end_neg < half
  set wrong_neg = 0
end

* report
set wrong = 1
if $wrong_pos = 0
  if $wrong_neg = 0
    set wrong = 0
  end
end
echo "decision_ns = $decision_ns"
echo "decision_wrong = $wrong"
.endc
.end
