* kahconveyamp noise: input-referred noise at 1 MHz
* ----------------------------------------------------------------------------
* noise.sp  .noise with a noiseless 200 Ohm source
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85

* The input difference comes from one source, split by noiseless
* controlled sources, so that .noise refers to the differential input.
vcmi  cmi   0    {vicm}
vdif  dif   0    dc 0 ac 1
esp   sp    cmi  dif 0 0.5
esn   sn    cmi  dif 0 -0.5
rsp   sp    inp  100 noisy=0
rsn   sn    inn  100 noisy=0

.control
noise v(outp,outn) vdif lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let vo_nv = onoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
echo "output_noise_nv = $&vo_nv"

* density curve, for the datasheet
noise v(outp,outn) vdif dec 10 10k 100meg
setplot noise2
let density_nv = inoise_spectrum * 1e9
wrdata noise_density.txt density_nv
.endc

.end
