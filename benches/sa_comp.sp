sa_comp block bench

* Loads of x and vm as in the circuit
* w_state is the side of the core's state MIM, which vm's decap equals. The
* device and wire load beside the MIM is an estimate, about 90 fF on either
* node from an AC probe of the present core at tt and 1 GHz, less the MIM and
* without the comparator.
.param w_state=32 c_x_load=90f c_vm_load=90f

.param dvin=0 span=0 tramp=5u preset=0

vvdd vdd 0 {vdd}

* Pad clock rising at multiples of 100 ns, behind a source resistance
vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* X stand-in behind 1 MOhm, so a kick stays on it for many clocks
vinp inp_source 0 pwl(0 {0.7+dvin-span} 150n {0.7+dvin-span} {150n+tramp} {0.7+dvin+span} {150n+2*tramp} {0.7+dvin-span})
rinp inp_source inp 1meg
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W={w_state} L={w_state} MF=1
cinp_load inp 0 {c_x_load}

* vm stand-in: the replica's 1.5 kOhm at 0.7 V
vinn inn_source 0 0.7
rinn inn_source inn 1.5k
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W={w_state} L={w_state} MF=1
cinn_load inn 0 {c_vm_load}

xdut vdd 0 clk inp inn q qb sa_comp

* Logic input and wiring
cq q 0 10f
cqb qb 0 10f

* SR latch preset between 20 and 30 ns, so every case must flip q
iq q 0 pwl(0 0 20n 0 20.5n {100u*(1-preset)} 30n {100u*(1-preset)} 30.5n 0)
iqb qb 0 pwl(0 0 20n 0 20.5n {100u*preset} 30n {100u*preset} 30.5n 0)

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(q) v(vdd) i(vvdd)

* Results carried across runs live in the constants plot and change only by index
let vd = 0 * vector(2)
let half = 0 * vector(2)
let checks_failed = 0 * vector(2)
let kick = 0 * vector(2)
let kick_peak = 0 * vector(2)
let kick_diff = 0 * vector(2)
let supply_hold = 0 * vector(2)
let threshold = 0 * vector(2)
let hysteresis = 0 * vector(2)
let correct = 0 * vector(6)
let delays = 0 * vector(6)
let supplies = 0 * vector(6)
let kc = 0 * vector(2)
compose edges values 400n 450n 500n 550n
let dcase = 0 * vector(6)
let dcase[0] = 1m
let dcase[1] = -1m
let dcase[2] = 5m
let dcase[3] = -5m
let dcase[4] = 50m
let dcase[5] = -50m
let pcase = 0 * vector(6)
let pcase[1] = 1
let pcase[3] = 1
let pcase[5] = 1

* Kickback with equal inputs, two rising and two falling edges in steady state
* kick_mv is the step that stays on inp 20 ns after an edge, kick_peak_mv the largest excursion
* before then, and kick_diff_mv the largest change of inp minus inn while the latch decides.
tran 20p 600n
linearize
let dt = 20p
let vd[0] = v(vdd)[0]
let half[0] = vd[0] / 2
let vp = v(inp)
let vn = v(inn)
let idd = -i(vvdd)
let k = 0
while k < 4
  let te = edges[k]
  let i0 = floor((te - 1n) / dt + 0.5)
  let i1 = floor(te / dt + 0.5)
  let i5 = floor((te + 5n) / dt + 0.5)
  let i20 = floor((te + 20n) / dt + 0.5)
  let jump = abs(vp[$&i20] - vp[$&i0])
  let peak = vecmax(abs(vp[$&i1,$&i20] - vp[$&i0]))
  let dv = vecmax(abs(vp[$&i1,$&i5] - vn[$&i1,$&i5] - vp[$&i0] + vn[$&i0]))
  if jump > kick[0]
    let kick[0] = jump
  end
  if peak > kick_peak[0]
    let kick_peak[0] = peak
  end
  if dv > kick_diff[0]
    let kick_diff[0] = dv
  end
  let k = k + 1
end
let ia = floor(200n / dt + 0.5)
let ib = floor(600n / dt + 0.5)
let supply_hold[0] = mean(idd[$&ia,$&ib])

* Threshold from a slow ramp of inp up and back down, about 0.2 mV a clock
alterparam span = 5m
reset
tran 0.1n 10.2u
linearize
let dt = 0.1n
let vp = v(inp)
let vn = v(inn)
let vq = v(q)
let flips = 0
let unclean = 0
let up_mv = 0
let down_mv = 0
let last_q = 0
let last_dv = 0
let tk = 200n
let k = 0
while k < 100
  let ie = floor(tk / dt + 0.5)
  let iqs = floor((tk + 49n) / dt + 0.5)
  let dv = vp[$&ie] - vn[$&ie]
  let qk = vq[$&iqs]
  if qk > 0.1 * vd[0]
    if qk < 0.9 * vd[0]
      let unclean = unclean + 1
    end
  end
  let dk = 0
  if qk > half[0]
    let dk = 1
  end
  if k = 0
    if dk = 1
      let checks_failed[0] = checks_failed[0] + 1
    end
  end
  if k > 0
    if dk <> last_q
      let flips = flips + 1
      if flips = 1
        let up_mv = 500 * (dv + last_dv)
      end
      if flips = 2
        let down_mv = 500 * (dv + last_dv)
      end
    end
  end
  let last_q = dk
  let last_dv = dv
  let tk = tk + 100n
  let k = k + 1
end
if flips <> 2
  let checks_failed[0] = checks_failed[0] + 1
end
if unclean > 0
  let checks_failed[0] = checks_failed[0] + 1
end
let threshold[0] = (up_mv + down_mv) / 2
let hysteresis[0] = up_mv - down_mv

* Fixed inputs from an exact operating point, q preset to the other state
alterparam span = 0
while kc[0] < 6
  let ki = kc[0]
  let d = dcase[$&ki]
  let p = pcase[$&ki]
  alterparam dvin = $&d
  alterparam preset = $&p
  reset
  tran 20p 200n
  linearize
  let dt = 20p
  let ki = kc[0]
  let d = dcase[$&ki]
  let level = 0.9 * vd[0]
  if d < 0
    let level = 0.1 * vd[0]
  end
  let vp = v(inp)
  let vn = v(inn)
  let vq = v(q)
  let vc = v(clk)

  * Clock midpoint, then the last sample where q is short of its settled level
  let ic0 = floor(99n / dt + 0.5)
  let ic1 = floor(102n / dt + 0.5)
  let seg = vc[$&ic0,$&ic1]
  let short = seg lt half[0]
  let rank = vector(length(seg)) + 1
  let pick = short * rank
  let below = vecmax(pick) - 1
  if below < 0
    let checks_failed[0] = checks_failed[0] + 1
    let below = 0
  end
  let ia = ic0 + below
  let ib = ia + 1
  let t_clk = dt * (ia + (half[0] - vc[$&ia]) / (vc[$&ib] - vc[$&ia]))
  let iq0 = floor(100n / dt + 0.5)
  let iq1 = floor(149n / dt + 0.5)
  let seg = vq[$&iq0,$&iq1]
  let short = seg lt level
  if d < 0
    let short = seg gt level
  end
  let rank = vector(length(seg)) + 1
  let pick = short * rank
  let last = vecmax(pick) - 1
  if last < 0
    let checks_failed[0] = checks_failed[0] + 1
    let last = 0
  end
  let ia = iq0 + last
  let ib = ia + 1
  let t_q = dt * (ia + (level - vq[$&ia]) / (vq[$&ib] - vq[$&ia]))
  let idd = -i(vvdd)
  let ie = floor(100n / dt + 0.5)
  let i149 = floor(149n / dt + 0.5)
  let i199 = floor(199n / dt + 0.5)
  let din = vp[$&ie] - vn[$&ie]
  if abs(din - d) > 0.05m
    let checks_failed[0] = checks_failed[0] + 1
  end
  let ok = 0
  if d > 0
    if vq[$&i149] > 0.9 * vd[0]
      if vq[$&i199] > 0.9 * vd[0]
        let ok = 1
      end
    end
  else
    if vq[$&i149] < 0.1 * vd[0]
      if vq[$&i199] < 0.1 * vd[0]
        let ok = 1
      end
    end
  end
  let correct[$&ki] = ok
  let delays[$&ki] = 1e9 * (t_q - t_clk)
  let supplies[$&ki] = mean(idd[$&ie,$&i199])
  let kc[0] = kc[0] + 1
end

* Figures, with values that fail any bound when a check found no event
let kick_mv = 1000 * kick[0]
let kick_peak_mv = 1000 * kick_peak[0]
let kick_diff_mv = 1000 * kick_diff[0]
let threshold_mv = threshold[0]
let hysteresis_mv = hysteresis[0]
let resolve_1mv = correct[0] * correct[1]
let cases_ok = 6 * mean(correct)
let delay_ns = vecmax(delays[0,1])
let supply_ua = 1e6 * vecmax(supplies)
let supply_hold_ua = 1e6 * supply_hold[0]
let failed = checks_failed[0]
if failed > 0
  let kick_mv = 1e6
  let kick_peak_mv = 1e6
  let kick_diff_mv = 1e6
  let hysteresis_mv = 1e6
  let threshold_mv = 1e6
  let resolve_1mv = 0
  let delay_ns = 1e6
  let supply_ua = 1e6
end
echo "kick_mv = $&kick_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "resolve_1mv = $&resolve_1mv"
echo "cases_ok = $&cases_ok"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $&supply_ua"
echo "supply_hold_ua = $&supply_hold_ua"
echo "checks_failed = $&failed"
.endc

.end
