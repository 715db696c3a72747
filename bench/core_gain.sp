* kahconveyamp core_gain: differential gain of the amplifier core at 1 MHz
* ----------------------------------------------------------------------------
* core_gain.sp  amplifier core alone, fed as the bias block feeds it
* ----------------------------------------------------------------------------

.include spice/amplifier_core.spice
.include spice/conveyor.spice
.include spice/gain_network.spice

.param vicm={vdd/2}

* EN is tied to VDD

xdut  y1 y2 x1 x2 outp outn vcm ib1 ib2 vdd vdd 0 amplifier_core

* supplies
vdd   vdd   0     {vdd}
vcms  vcms  0     {vdd/2}
rcm   vcms  vcm   10

* The bias block sources 10 uA into each IB, where an NMOS diode sinks it.
iib1  vdd   ib1   10u
iib2  vdd   ib2   10u

* 200 Ohm differential source
vsp   sp    0     dc {vicm} ac 0.5
vsn   sn    0     dc {vicm} ac 0.5 180
rsp   sp    y1    100
rsn   sn    y2    100

* next stage
clp   outp  0     2p
cln   outn  0     2p

.control
set num_threads=1
ac lin 1 1meg 1meg
let g = db(v(outp) - v(outn)) - db(v(y1) - v(y2))
let gain = g
echo "gain_db = $&gain"
.endc

.end
