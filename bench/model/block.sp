* kahconveyamp model: DC sweep, AC, noise and AC at offsets
* ----------------------------------------------------------------------------
* block.sp  small-signal and static runs behind the model parameters
* ----------------------------------------------------------------------------

.include analog.sp

* The sweep and offset points start from the operating point of
* operating.sp. Without it every point falls back to gmin stepping.
.include nodeset.sp

.control
set num_threads=1
* The fits read slopes to 1e-4, finer than the default tolerance
option reltol=1e-5

* ------------------------------------------------------------------ DC sweep
* 1.44 times the full-scale input peak, so that the fits hold past it. The
* core is drawn mirrored, so only the positive side is run and the model
* mirrors it. Away from zero every point falls back to gmin stepping in
* ngspice's hsa mode (up to 3.5 s a point at ss_cold), which sets the
* point count.
dc vdif 0 0.18 0.015
let vout = v(outp) - v(outn)
let vx = v(xdut.x1) - v(xdut.x2)
let vin = v(inp) - v(inn)
let drive_p = v(xdut.xcore.xc1_a2) - v(xdut.xcore.xc2_a2)
let drive_n = v(xdut.xcore.xc1_b2) - v(xdut.xcore.xc2_b2)
wrdata sweep.txt vin vx vout drive_p drive_n
destroy all

* ------------------------------------------------------------------ AC response
ac dec 40 100k 1g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata response.txt response
destroy all

* ------------------------------------------------------------------ noise at 1 MHz
noise v(outp,outn) vdif lin 1 1meg 1meg
setplot noise1
let density = inoise_spectrum
echo "block: input_noise_v = $&density"
destroy all

* ------------------------------------------------------------------ AC at offsets
* The X node and output transfers at each point of a coarser sweep give
* the slope of the drive and of the Z copy at the frequency of each
* harmonic.
set appendwrite
let points = 13
let k = 0
while k < points
  let level = k * 0.015
  alter vdif dc = $&level
  ac dec 20 100k 100meg
  let vin = v(inp) - v(inn)
  let node = (v(xdut.x1) - v(xdut.x2)) / vin
  let output = (v(outp) - v(outn)) / vin
  wrdata offsets.txt node output
  destroy all
  let k = k + 1
end
echo "block: offset_points = $&points"
.endc

.end
