* kahconveyamp selftest: self-test sequence of the whole circuit with its logic
* ----------------------------------------------------------------------------
* selftest.sp  two self-tests, one that passes and one that must fail
* ----------------------------------------------------------------------------
* START is held high while EN rises and through the settle window, where it
* must start nothing. The first self-test then runs with windows that each
* mode meets, and the second with windows that each mode misses. The bench
* knows the cycle count, so it moves VTHH, VTHL and the test-bus current
* with the sequence and reads PASS at the middle of each frame bit.

.include spice/kahconveyamp_analog.spice
.include spice/kahconveyamp.spice
.model test_control_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_control"]

* ------------------------------------------------------------------ timing
* Rising clock edges cross VDD/2 at tfirst + k tclk. c1 and c2 are the
* edges that first sample START high in each self-test.
.param tclk=100n tfirst=20.1n
.param c1={tfirst + 200 * tclk} c2={c1 + 65 * tclk}
.param tstop={c2 + 59 * tclk}
.csparam tclk={tclk}
.csparam c1={c1}
.csparam c2={c2}
.csparam tstop={tstop}

* ------------------------------------------------------------------ levels
* 50 mV input difference gives 200 mV out in modes 00 and 11. The
* test-bus current of 50 uA gives -2 I RL = -120 mV in mode 10.
.param vicm=0.85 vdiff=0.05 iatb=50u
.csparam vdiff={vdiff}
.csparam half={vdd/2}

* window edges against VCM, pass run and fail run, within +/- 0.3 V
.param hi01=0.05   lo01=-0.05  hi10=-0.07  lo10=-0.17  hi11=0.25   lo11=0.15
.param fhi01=0.2   flo01=0.1   fhi10=0.17  flo10=0.07  fhi11=-0.15 flo11=-0.25

* ------------------------------------------------------------------ supplies and references
vdd   vdd   0    {vdd}
vcms  vcms  0    {vcm}
rcm   vcms  vcm  10

vthhs vthhs 0    pwl(0 {vcm+0.3}
+     {c1+3*tclk} {vcm+0.3}   {c1+3*tclk+10n}  {vcm+hi01}
+     {c1+19*tclk} {vcm+hi01} {c1+19*tclk+10n} {vcm+hi10}
+     {c1+35*tclk} {vcm+hi10} {c1+35*tclk+10n} {vcm+hi11}
+     {c1+51*tclk} {vcm+hi11} {c1+51*tclk+10n} {vcm+0.3}
+     {c2+3*tclk} {vcm+0.3}    {c2+3*tclk+10n}  {vcm+fhi01}
+     {c2+19*tclk} {vcm+fhi01} {c2+19*tclk+10n} {vcm+fhi10}
+     {c2+35*tclk} {vcm+fhi10} {c2+35*tclk+10n} {vcm+fhi11}
+     {c2+51*tclk} {vcm+fhi11} {c2+51*tclk+10n} {vcm+0.3})
rthh  vthhs vthh 1k
vthls vthls 0    pwl(0 {vcm-0.3}
+     {c1+3*tclk} {vcm-0.3}   {c1+3*tclk+10n}  {vcm+lo01}
+     {c1+19*tclk} {vcm+lo01} {c1+19*tclk+10n} {vcm+lo10}
+     {c1+35*tclk} {vcm+lo10} {c1+35*tclk+10n} {vcm+lo11}
+     {c1+51*tclk} {vcm+lo11} {c1+51*tclk+10n} {vcm-0.3}
+     {c2+3*tclk} {vcm-0.3}    {c2+3*tclk+10n}  {vcm+flo01}
+     {c2+19*tclk} {vcm+flo01} {c2+19*tclk+10n} {vcm+flo10}
+     {c2+35*tclk} {vcm+flo10} {c2+35*tclk+10n} {vcm+flo11}
+     {c2+51*tclk} {vcm+flo11} {c2+51*tclk+10n} {vcm-0.3})
rthl  vthls vthl 1k

* ------------------------------------------------------------------ 200 Ohm differential source
vsp   sp    0    {vicm + vdiff/2}
vsn   sn    0    {vicm - vdiff/2}
rsp   sp    inp  100
rsn   sn    inn  100

* ------------------------------------------------------------------ tester
* The forcing current is on in mode 10 only, and is off before the mirror
* switches open, one clock after r10 is sampled.
iatbp 0     atbp pwl(0 0
+     {c1+19*tclk} 0 {c1+19*tclk+20n} {iatb} {c1+34*tclk+10n} {iatb} {c1+34*tclk+30n} 0
+     {c2+19*tclk} 0 {c2+19*tclk+20n} {iatb} {c2+34*tclk+10n} {iatb} {c2+34*tclk+30n} 0)
iatbn atbn  0    pwl(0 0
+     {c1+19*tclk} 0 {c1+19*tclk+20n} {iatb} {c1+34*tclk+10n} {iatb} {c1+34*tclk+30n} 0
+     {c2+19*tclk} 0 {c2+19*tclk+20n} {iatb} {c2+34*tclk+10n} {iatb} {c2+34*tclk+30n} 0)
rtbp  atbp  vcm  1meg
rtbn  atbn  vcm  1meg
ctbp  atbp  0    5p
ctbn  atbn  0    5p
cpass pass  0    5p

* ------------------------------------------------------------------ digital inputs, 200 ps edges
vclk  clks  0    pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
vens  ens   0    pwl(0 0 0.5u 0 0.5002u {vdd})
vsts  sts   0    pwl(0 {vdd}
+     {c1-500n} {vdd} {c1-500n+200p} 0
+     {c1-70n} 0 {c1-70n+200p} {vdd}
+     {c1+59*tclk} {vdd} {c1+59*tclk+200p} 0
+     {c2-70n} 0 {c2-70n+200p} {vdd})
rclk  clks  clk   50
ren   ens   en    50
rt1   0     test1 50
rt0   0     test0 50
rst   sts   start 50

xdut  inp inn outp outn atbp atbn vcm vthh vthl clk en test1 test0 start pass vdd 0 kahconveyamp

* next stage
clp   outp  0    2p
cln   outn  0    2p

.control
set num_threads=1
save pass atbp atbn outp outn xdut.sel_vcm xdut.sel_mirror xdut.sel_bus xdut.ready
tran 1n $&tstop 0 10n

* READY from the bias block starts the settle window
let ready_at = 0
meas tran ready_at when v(xdut.ready)=half rise=1
let ready_us = ready_at * 1e6

let errors = 0

* ------------------------------------------------------------------ START high through reset
* No select but the input switches may close before the first self-test.
let quiet = (time ge 0.5u) and (time le c1)
let test_selects = v(xdut.sel_vcm) + v(xdut.sel_mirror) + v(xdut.sel_bus)
let early = maximum(test_selects * quiet)
if early > half
  echo "miss: a test mode was selected before START rose after the settle window"
  let errors = errors + 1
end

* ------------------------------------------------------------------ frames
* Frame bits are driven at edges c+50 to c+55 and PASS holds the AND
* from c+56, read here at c+57. The first run must give 0 0 1 1 1 1 and
* then 1, the second 0 0 1 0 0 0 and then 0.
let expected = 0 * vector(14)
let expected[2] = 1
let expected[3] = 1
let expected[4] = 1
let expected[5] = 1
let expected[6] = 1
let expected[9] = 1
let starts = vector(2)
let starts[0] = c1
let starts[1] = c2

let run = 0
while run < 2
  let bit = 0
  while bit < 7
    let cycle = 50 + bit
    if bit = 6
      let cycle = 57
    end
    let tsample = starts[run] + cycle * tclk + tclk / 2
    let level = -1
    meas tran level find v(pass) at=$&tsample
    let sampled = level gt half
    let index = 7 * run + bit
    let want = expected[index]
    if level < 0
      echo "miss: PASS not read at $&tsample"
      let errors = errors + 1
    else
      if abs(sampled - want) > 0.5
        echo "miss: run $&run bit $&bit reads $&sampled, expected $&want"
        let errors = errors + 1
      end
    end
    let bit = bit + 1
  end
  let run = run + 1
end

* ------------------------------------------------------------------ test bus in mode 11
* In the passing run, the bus must show the output difference that the
* 50 mV input gives, 200 mV within 20 mV.
let bus_from = c1 + 44 * tclk
let bus_to = c1 + 49 * tclk
let busdiff = v(atbp) - v(atbn)
let bus = 0
meas tran bus avg busdiff from=$&bus_from to=$&bus_to
let bus_mv = bus * 1000
let bus_error_mv = bus_mv - 4 * vdiff * 1000
if abs(bus_error_mv) > 20
  echo "miss: mode 11 test bus reads $&bus_mv mV"
  let errors = errors + 1
end

* mirror mode output, printed for the datasheet
let mirror_from = c1 + 28 * tclk
let mirror_to = c1 + 33 * tclk
let outdiff = v(outp) - v(outn)
let mirror = 0
meas tran mirror avg outdiff from=$&mirror_from to=$&mirror_to
let mirror_mv = mirror * 1000

echo "ready_us = $&ready_us"
echo "bus_mv = $&bus_mv"
echo "mirror_mv = $&mirror_mv"
echo "errors = $&errors"
.endc

.end
