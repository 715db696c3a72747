* ----------------------------------------------------------------------------
* analog.sp  analog top in normal mode behind the model's block runs
* ----------------------------------------------------------------------------
* model/parameters.py writes the sign-off header and netlist paths in place
* of the two names below.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85

* One difference source split by noiseless controlled sources, so that the
* DC sweep, AC and .noise all refer to the differential input.
vcmi  cmi   0    {vicm}
vdif  dif   0    dc 0 ac 1
esp   sp    cmi  dif 0 0.5
esn   sn    cmi  dif 0 -0.5
rsp   sp    inp  100 noisy=0
rsn   sn    inn  100 noisy=0
