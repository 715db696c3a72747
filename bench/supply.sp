* kahconveyamp supply: current enabled, normal mode, self-test idle
* ----------------------------------------------------------------------------
* supply.sp  whole circuit with its logic, clock running, no signal
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include spice/kahconveyamp.spice
.include bench/common/whole_circuit.sp
.model test_control_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_control"]

.param vicm=0.85

vsp   sp    0    {vicm}
vsn   sn    0    {vicm}
rsp   sp    inp  100
rsn   sn    inn  100

vclk  clks  0    pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
vens  ens   0    pwl(0 0 0.2u 0 0.2002u {vdd})
rclk  clks  clk  50
ren   ens   en   50
rt1   0     test1 50
rt0   0     test0 50
rst   0     start 50

.control
set num_threads=1
save vdd#branch
tran 1n 5u 0 2n
meas tran idd avg i(vdd) from=4u to=5u
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
.endc

.end
