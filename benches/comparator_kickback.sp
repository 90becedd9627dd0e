comparator kickback on the floating hold capacitor over the ten decisions
.option num_threads=1
.include ../spice/channel.spice

* frame ticks of 5 ns, strobes of bits 1 to 10
.param tick=5n
.param b1=115 b2=125 b3=135 b4=145 b5=155 b6=163 b7=171 b8=179 b9=187 b10=195
* force level of odd and even bits, +1 puts OUT above V0
.param s_odd=1 s_even=1
* 0 holds cmp low, for the leakage alone
.param strobe=1
* plate swing of the force capacitor, about 3 mV at OUT
.param dforce=0.5
.param edge=50p
.csparam tbefore={(b1-2)*tick}
.csparam tafter={(b10+15)*tick}
.csparam tend={(b10+16)*tick}
.csparam half={vdd/2}

* supply and references through their pins
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vss vss 0 0
vvref2 vref2_s 0 0.6
rvref2 vref2_s vref2 50
vvrefn vrefn_s 0 0.1
rvrefn vrefn_s vrefn 50

* integrator as in the channel
xbias vdd vss vbn vbp vcn vcp bias
xota vdd vss vref2 sum out cal vbn vbp vcn vcp ota
xcf out sum cap_cmim w=25.76u l=25.76u
xcl out vss cap_cmim w=25.76u l=25.76u
* injector capacitor with its plate at VREFN, the photodiode dumped and T off SUM
xcinj sum inj_plate cap_cmim w=12.86u l=12.86u
rinj inj_plate vrefn 1k
xwsum sum vss cparasitic c=50f
xwout out vss cparasitic c=50f

* hold branch as in the channel
xrhold out hold_r vss rppd w=0.5u l=3.8u
xsamp hold_r v0 samp vdd vss channel_switch
xchold v0 vss cap_cmim w=36.45u l=36.45u
xwv0 v0 vss cparasitic c=20f
xwhr hold_r vss cparasitic c=5f

* comparator, loaded by the sequencer input
xcomp vdd vss out v0 cmp dec vbn comparator
xwdec dec vss cparasitic c=10f

* Force each decision with a charge step onto SUM between strobes. The plate moves 3 ticks
* after each strobe and returns to the bit 1 level after bit 10. V0 is then read at the same
* OUT before and after, so the comparator's input capacitance couples no difference.
* 6.3 fF: 2 um square, 6.3 mV at OUT for 1 V on the plate
xcforce sum force_plate cap_cmim w=2u l=2u
vforce force_s 0 pwl(0 0.6 {(b1-10)*tick} 0.6 {(b1-10)*tick+1n} {0.6-dforce*s_odd}
+ {(b1+3)*tick} {0.6-dforce*s_odd} {(b1+3)*tick+1n} {0.6-dforce*s_even}
+ {(b2+3)*tick} {0.6-dforce*s_even} {(b2+3)*tick+1n} {0.6-dforce*s_odd}
+ {(b3+3)*tick} {0.6-dforce*s_odd} {(b3+3)*tick+1n} {0.6-dforce*s_even}
+ {(b4+3)*tick} {0.6-dforce*s_even} {(b4+3)*tick+1n} {0.6-dforce*s_odd}
+ {(b5+3)*tick} {0.6-dforce*s_odd} {(b5+3)*tick+1n} {0.6-dforce*s_even}
+ {(b6+3)*tick} {0.6-dforce*s_even} {(b6+3)*tick+1n} {0.6-dforce*s_odd}
+ {(b7+3)*tick} {0.6-dforce*s_odd} {(b7+3)*tick+1n} {0.6-dforce*s_even}
+ {(b8+3)*tick} {0.6-dforce*s_even} {(b8+3)*tick+1n} {0.6-dforce*s_odd}
+ {(b9+3)*tick} {0.6-dforce*s_odd} {(b9+3)*tick+1n} {0.6-dforce*s_even}
+ {(b10+3)*tick} {0.6-dforce*s_even} {(b10+3)*tick+1n} {0.6-dforce*s_odd})
rforce force_s force_plate 1k

* CAL for ticks 0 to 7, V0 tracks OUT until the end of CDS at tick 23
vcal cal_s 0 pwl(0 {vdd} {8*tick} {vdd} {8*tick+edge} 0)
rcal cal_s cal 1k
vsamp samp_s 0 pwl(0 {vdd} {23*tick} {vdd} {23*tick+edge} 0)
rsamp samp_s samp 1k

* strobes, one tick each
vcmp cmp_s 0 pwl(0 0
+ {b1*tick} 0 {b1*tick+edge} {vdd*strobe} {b1*tick+tick} {vdd*strobe} {b1*tick+tick+edge} 0
+ {b2*tick} 0 {b2*tick+edge} {vdd*strobe} {b2*tick+tick} {vdd*strobe} {b2*tick+tick+edge} 0
+ {b3*tick} 0 {b3*tick+edge} {vdd*strobe} {b3*tick+tick} {vdd*strobe} {b3*tick+tick+edge} 0
+ {b4*tick} 0 {b4*tick+edge} {vdd*strobe} {b4*tick+tick} {vdd*strobe} {b4*tick+tick+edge} 0
+ {b5*tick} 0 {b5*tick+edge} {vdd*strobe} {b5*tick+tick} {vdd*strobe} {b5*tick+tick+edge} 0
+ {b6*tick} 0 {b6*tick+edge} {vdd*strobe} {b6*tick+tick} {vdd*strobe} {b6*tick+tick+edge} 0
+ {b7*tick} 0 {b7*tick+edge} {vdd*strobe} {b7*tick+tick} {vdd*strobe} {b7*tick+tick+edge} 0
+ {b8*tick} 0 {b8*tick+edge} {vdd*strobe} {b8*tick+tick} {vdd*strobe} {b8*tick+tick+edge} 0
+ {b9*tick} 0 {b9*tick+edge} {vdd*strobe} {b9*tick+tick} {vdd*strobe} {b9*tick+tick+edge} 0
+ {b10*tick} 0 {b10*tick+edge} {vdd*strobe} {b10*tick+tick} {vdd*strobe} {b10*tick+tick+edge} 0)
rcmp cmp_s cmp 1k

.control
set num_threads=1
save v(v0) v(out) v(dec) v(cmp)
set wrong = 0
set worst = 0
set worst_leak = 0
set worst_strobe = 0

* Run each pattern with its strobes, then without them for the leakage alone.
* Results are kept in variables, because each run starts a new plot.
foreach index 0 1 2
  if $index = 0
    set pattern = high
    alterparam s_odd=1
    alterparam s_even=1
  end
  if $index = 1
    set pattern = low
    alterparam s_odd=-1
    alterparam s_even=-1
  end
  if $index = 2
    set pattern = alternating
    alterparam s_odd=1
    alterparam s_even=-1
  end

  * strobed
  alterparam strobe=1
  reset
  tran 20p $&tend 0 1n
  * same ticks as b1 to b10
  compose bits values 115 125 135 145 155 163 171 179 187 195
  let tickv = 5e-9
  meas tran v0_before find v(v0) at=$&tbefore
  meas tran v0_after find v(v0) at=$&tafter
  meas tran out_before find v(out) at=$&tbefore
  let bit1_start = bits[0] * tickv
  let bit1_end = bit1_start + 2 * tickv
  meas tran v0_high max v(v0) from=$&bit1_start to=$&bit1_end
  meas tran v0_low min v(v0) from=$&bit1_start to=$&bit1_end
  let drift = (v0_after - v0_before) * 1e3
  let kick = abs(v0_low - v0_before) * 1e3
  if abs(v0_high - v0_before) * 1e3 > kick
    let kick = abs(v0_high - v0_before) * 1e3
  end
  let offset = (out_before - v0_before) * 1e3
  set drift_text = "$&drift"
  set kick_text = "$&kick"
  set offset_text = "$&offset"

  * check every decision against the forced side
  let count = $wrong
  let bit = 0
  while bit < 10
    let at_decided = (bits[bit] + 2) * tickv
    meas tran dec_bit find v(dec) at=$&at_decided
    let high = 1
    if $index = 1
      let high = 0
    end
    if $index = 2
      if bit % 2 = 1
        let high = 0
      end
    end
    if high = 1
      if dec_bit < half
        let count = count + 1
      end
    else
      if dec_bit > half
        let count = count + 1
      end
    end
    let bit = bit + 1
  end
  set wrong = "$&count"

  * leakage alone
  alterparam strobe=0
  reset
  tran 20p $&tend 0 1n
  meas tran v0_before find v(v0) at=$&tbefore
  meas tran v0_after find v(v0) at=$&tafter
  let leak = (v0_after - v0_before) * 1e3
  set leak_text = "$&leak"

  * keep the worst of each
  let strobe_part = $drift_text - leak
  set strobe_text = "$&strobe_part"
  if abs($drift_text) > abs($worst)
    set worst = "$drift_text"
  end
  if abs(leak) > abs($worst_leak)
    set worst_leak = "$leak_text"
  end
  if abs(strobe_part) > abs($worst_strobe)
    set worst_strobe = "$strobe_text"
  end

  echo "v0_drift_{$pattern}_mv = $drift_text"
  echo "v0_leak_{$pattern}_mv = $leak_text"
  echo "v0_kick_peak_{$pattern}_mv = $kick_text"
  echo "out_offset_{$pattern}_mv = $offset_text"
end

* report
* Withhold the drift when a forced decision went the wrong way, so that the row fails.
let worst_drift = abs($worst)
let worst_leak = abs($worst_leak)
let worst_strobe = abs($worst_strobe)
echo "kickback_wrong = $wrong"
if $wrong = 0
  echo "v0_drift_mv = $&worst_drift"
else
  echo "forced decisions went wrong, no drift figure"
end
echo "v0_leak_mv = $&worst_leak"
echo "v0_strobe_mv = $&worst_strobe"
.endc
.end
