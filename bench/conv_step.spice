* conv_step.spice    step response between 2 and 100 uA
* ----------------------------------------------------------------------------
* conv_step.spice    step response between 2 and 100 uA
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3 v(cycles)=0

* ngspice holds one maximum step for a whole tran. A sine whose frequency
* follows the input, 4 GHz at 100 uA, keeps the steps under 55 ps at 100 uA
* through its truncation error and leaves the 0.5 ns limit to rule at 2 uA.
* The phase is integrated, so the sine has no breaks for the step control
* to miss when the input steps up.
bcycles 0      cycles i = 4g * i(vmeas) / 100u
ccycles cycles 0      1
bfine   fine   0      v = sin(2 * pi * v(cycles))
cfine   fine   0      1p

* step timing after the comparator trip, as a share of a nominal period
.param step_phase=0
.csparam share={step_phase}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd vmeas#branch xconv.cmp xconv.ramp xconv.xint.top iin ibias vtrip
+    xconv.xmirror.vb xconv.xmirror.n3 xconv.xmirror.g0 xconv.xmirror.n2
+    xconv.vbp xconv.vbib xconv.xcmp.well xconv.xcmp.ptail xconv.xoneshot.pbias

let high = 100u
let low = 2u
let step = (10.25e-12 / high + 7e-9) / 2000

* periods at the high capacitor corner, for run lengths
let high_period = 12.5e-12 / high + 7e-9
let low_period = 12.5e-12 / low + 7e-9

let run = 0
foreach direction down up
  if run > 0
    reset
  end

  if run = 0
    let first = high
    let second = low
    let settle = 8 * high_period
    let after = 3.2 * low_period
  else
    let first = low
    let second = high
    let settle = 3.2e-12 / low + 2 * low_period
    let after = 11 * high_period
  end
  let longest = settle + low_period + after
  alter iin dc = $&first
  stop when time > $&settle
  tran $&step $&longest 0 0.5n
  delete all

  * The step starts as the comparator trips, so the whole first period after
  * it carries the mirror's transient, or step_phase of a nominal period
  * later.
  stop when v(xconv.cmp) > 0.65
  resume
  delete all
  if share > 0
    let wait = time[length(time) - 1] + share * (10.25e-12 / first + 7e-9)
    stop when time > $&wait
    resume
    delete all
  end

  let start = time[length(time) - 1]
  let stop = start + after
  alter @iin[pwl] = [ 0 $&first $&start $&first $&start+10n $&second ]
  stop when time > $&stop
  resume
  delete all
  rusage time

  let pin = v(iin)
  let fout = v(fout)
  let iin = i(vmeas)
  let supply = v(vdd)
  let ramp = v(xconv.ramp)
  let top = v(xconv.xint.top)
  let vb = v(xconv.xmirror.vb)
  let n3 = v(xconv.xmirror.n3)
  let g0 = v(xconv.xmirror.g0)
  let n2 = v(xconv.xmirror.n2)
  let vbp = v(xconv.vbp)
  let vbib = v(xconv.vbib)
  let ibias = v(ibias)
  let vtrip = v(vtrip)
  let well = v(xconv.xcmp.well)
  let ptail = v(xconv.xcmp.ptail)
  let pbias = v(xconv.xoneshot.pbias)
  wrdata step_{$direction}.dat fout iin supply ramp top pin vb n3 g0 n2 vbp vbib ibias vtrip well ptail pbias
  destroy all
  let run = run + 1
end
.endc
.end
