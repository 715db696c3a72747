* kahconveyamp offset: output offset in offset mode, referred to the input
* ----------------------------------------------------------------------------
* offset.sp  whole circuit with its logic, TEST = 01
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include spice/kahconveyamp.spice
.include bench/common/whole_circuit.sp
.model test_control_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_control"]

.param vicm=0.85

* the source stays connected to the open input switches
vsp   sp    0    {vicm}
vsn   sn    0    {vicm}
rsp   sp    inp  100
rsn   sn    inn  100

vclk  clks  0    pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
vens  ens   0    pwl(0 0 0.2u 0 0.2002u {vdd})
vt0s  t0s   0    {vdd}
rclk  clks  clk  50
ren   ens   en   50
rt1   0     test1 50
rt0   t0s   test0 50
rst   0     start 50

.control
set num_threads=1
save outp outn xdut.sel_vcm
tran 1n 5u 0 2n
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=4u to=5u
meas tran shunt avg v(xdut.sel_vcm) from=4u to=5u
* input-referred through the nominal gain 2 RL / RG = 4
let vos_mv = vos / 4 * 1000
echo "vos_mv = $&vos_mv"
echo "offset_mode_select_v = $&shunt"
.endc

.end
