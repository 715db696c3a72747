* ----------------------------------------------------------------------------
* kahconveyamp.spice  amplifier with its test logic
* ----------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim. Each bench that takes this level
* defines the model test_control_cosim with the path of build/rtl/test_control.
* d_cosim runs in a transient only, and once in each ngspice process.

.subckt kahconveyamp INP INN OUTP OUTN ATBP ATBN VCM VTHH VTHL CLK EN TEST1 TEST0
+ START PASS VDD VSS

XANALOG INP INN OUTP OUTN ATBP ATBN VCM VTHH VTHL EN sel_in sel_vcm sel_mirror sel_bus
+ ready high low VDD VSS kahconveyamp_analog

* ------------------------------------------------------------------ logic
* ivlng takes the first node of a list as the top bit of the vector
ATOLOGIC  [low high START TEST1 TEST0 ready EN CLK]
+ [d_low d_high d_start d_test1 d_test0 d_ready d_en d_clk] to_logic
ACONTROL  [d_low d_high d_start d_test1 d_test0 d_ready d_en d_clk]
+ [d_pass d_bus d_mirror d_vcm d_in] test_control_cosim
AFROMLOGIC [d_pass d_bus d_mirror d_vcm d_in] [PASS sel_bus sel_mirror sel_vcm sel_in] from_logic

* One threshold at mid-supply keeps the clock from passing through X, which
* Icarus would count as a second edge.
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* logic input pins
cwclk  CLK  VSS  5f
cwen   EN   VSS  5f
cwt1   TEST1 VSS 5f
cwt0   TEST0 VSS 5f
cwst   START VSS 5f

.ends kahconveyamp
