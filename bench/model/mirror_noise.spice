* mirror_noise.spice    output current noise of the mirror on the ramp
* ----------------------------------------------------------------------------
* mirror_noise.spice    output current noise of the mirror on the ramp
* ----------------------------------------------------------------------------
* hsense turns the current into vramp into a noiseless 1 V/A output, so the
* output density reads in A/sqrt(Hz). The runs start at 1 Hz, the low end of
* the dynamic-range record's gate integral.
.include bench/model/ramp_fixture.spice
hsense nout   0      vramp  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let index = 0
foreach current 2u 10u 50u 100u
  let index = index + 1
  alter iin dc = $current
  alter iin acmag = 1
  noise v(nout) iin dec 10 1 1g 1
  setplot noise1
  let density = onoise_spectrum
  let input = 0 * density + $current
  wrdata mirror_noise_{$&index}.dat density input
  if $&index eq 2
    wrdata mirror_noise_sources.dat all
  end

  destroy all
end
.endc
.end
