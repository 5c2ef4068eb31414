alt3lvl regcomp block testbench
* ----------------------------------------------------------------------------
* regcomp.sp  offset, delay, energy, kick and glitches of regcomp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vsense   vdd      vdd_dut  0

Vref     vref_src 0        1.0
Rref     vref_src vref     10k

* ----------------------------------------------------------------------------
* Output node
* ----------------------------------------------------------------------------
* A triangle of 0.5 mV per strobe across VREF. The flip going up and the flip
* going down bracket the threshold from both sides, so their mean cancels the
* step of the ramp.
Vramp    vout_src 0        pwl(0 0.985 1u 0.985 61u 1.015 121u 0.985)
Rramp    vout_src vout     1
Cout     vout     vout_esr 470n
Resr     vout_esr 0        20m

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
Vclk     clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk     clk_src  clk      1k
Xstrobe  clk      0 0 vdd vdd strobe   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut     vdd_dut  0 vout vref strobe reglow alt3lvl_regcomp
Xload    reglow   0 0 vdd vdd reglow_buf sky130_fd_sc_hd__buf_2

.save v(vout) v(vref) v(strobe) v(reglow) v(vdd_src) i(Vsense)
* The decision rests on a fraction of a millivolt, so the tolerance is tightened.
.options reltol=1e-4
.tran 0.05n 122u 0 5n

.control
run

let half   = v(vdd_src)[0] / 2
let supply = v(vdd_src)[0]

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
* Element i of each edge vector stands for the step from time point i to
* i + 1, and crossings are interpolated inside that step.
let points    = length(time)
let steps     = points - 1
let step      = vector(steps)
let t_after   = time[1,points-1]
let high      = v(reglow) gt half
let on        = v(strobe) gt half
let high_prev = high[0,points-2]
let high_next = high[1,points-1]
let on_prev   = on[0,points-2]
let on_next   = on[1,points-1]
let rises     = high_next * (1 - high_prev)
let falls     = high_prev * (1 - high_next)
let on_rises  = on_next * (1 - on_prev)
let on_falls  = on_prev * (1 - on_next)
let period    = floor((t_after - 0.5u) / 1u)

* REGLOW must rest low between strobes and rise at most once in each, so a
* rise while the strobe is low and a fall while it is high are both wrong.
let wrong     = rises * (1 - on_next) + falls * on_next

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Strobe k rises at 0.5 us + k us and falls 0.5 us later. A decision reads
* VOUT low when REGLOW is high as the strobe falls. The last strobe is cut by
* the end of the run and is left out.
let reglow_glitches = 0
let delay_worst = 0
let found_up    = 0
let found_down  = 0
let missing     = 0
let k = 0
while k < 121
  let in_period = period eq k
  let j_on  = vecmax(step * on_rises * in_period)
  let j_off = vecmax(step * on_falls * in_period)
  if (j_on = 0) | (j_off = 0)
    let missing = missing + 1
  else
    let j_next = j_on + 1
    let t_on = time[j_on] + (half - v(strobe)[j_on]) * (time[j_next] - time[j_on]) / (v(strobe)[j_next] - v(strobe)[j_on])
    let low = high[j_off]

    let rise_count  = mean(rises * on_next * in_period) * steps
    let wrong_count = mean(wrong * in_period) * steps
    if (wrong_count > 0) | (rise_count > 1) | (high[j_on] > 0)
      let reglow_glitches = reglow_glitches + 1
    end

    if low & (rise_count > 0)
      let j_rise = vecmax(step * rises * on_next * in_period)
      let j_next = j_rise + 1
      let t_rise = time[j_rise] + (half - v(reglow)[j_rise]) * (time[j_next] - time[j_rise]) / (v(reglow)[j_next] - v(reglow)[j_rise])
      let delay_worst = max(delay_worst, t_rise - t_on)
    end

    * first decision of each ramp that differs from the one before
    if (found_up = 0) & (t_on > 2u) & (t_on < 61u) & (low = 0)
      let found_up = 1
      let v_up = v(vout)[j_on]
      let r_up = v(vref)[j_on]
    end
    if (found_down = 0) & (t_on > 62u) & (low = 1)
      let found_down = 1
      let v_down = v(vout)[j_on]
      let r_down = v(vref)[j_on]
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* threshold from the two flips, whose mean cancels the step of the ramp
if found_up & found_down
  let regcomp_offset_mv = ((v_up + v_down) / 2 - 1.0) * 1000
  echo regcomp_offset_mv = $&regcomp_offset_mv
  let vref_decision_mv = (1.0 - (r_up + r_down) / 2) * 1000
  echo vref_decision_mv = $&vref_decision_mv
else
  echo no flip of REGLOW in one of the ramps
end

* slowest decision that raised REGLOW
if delay_worst > 0
  let regcomp_delay_ns = delay_worst * 1e9
  echo regcomp_delay_ns = $&regcomp_delay_ns
end

* energy over 100 whole strobe periods
meas tran charge integ i(Vsense) from=2u to=102u
let regcomp_energy_pj = charge * supply / 100 * 1e12
echo regcomp_energy_pj = $&regcomp_energy_pj

* reference disturbance after it has settled
meas tran vref_low  min v(vref) from=1u to=122u
meas tran vref_high max v(vref) from=1u to=122u
let vref_kick_mv = max(1.0 - vref_low, vref_high - 1.0) * 1000
echo vref_kick_mv = $&vref_kick_mv

if missing = 0
  echo reglow_glitches = $&reglow_glitches
else
  echo $&missing strobes without both edges
end
.endc

.end
