* conv_start.spice    start-up from an empty and a full capacitor
* ----------------------------------------------------------------------------
* conv_start.spice    start-up from an empty and a full capacitor
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice

* 1 us supply ramp, input steps on with a 10 ns edge
.param full=0
vdd vdd 0 pwl(0 0 1u {vdd})
.ic v(xconv.ramp)={full * vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd

let run = 0
foreach case zero supply
  if run > 0
    alterparam full = 1
    reset
  end
  alter @iin[pwl] = [ 0 0 10n 50u ]
  tran 0.1n 4u 0 0.5n uic

  let fout = v(fout)
  let supply = v(vdd)
  wrdata start_{$case}.dat fout supply
  destroy all
  let run = run + 1
end
.endc
.end
