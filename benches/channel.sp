Niaplex channel: trace loss, pad capacitance and neighbour coupling at 6 GHz
.include spice/channel.sp

* Victim line 2 between 50 ohm ports, every other port terminated in 50 ohm.
* No pad cells here, so the loss and coupling are the trace's own.
Vsource source 0 dc 0 ac 2
Rsource source a2 50
Ra1 a1 0 50
Ra3 a3 0 50
Rb1 b1 0 50
Rb2 b2 0 50
Rb3 b3 0 50
Xchannel a1 a2 a3 b1 b2 b3 channel3

* pad cell biased at mid-rail
Vsupply vdd 0 {vdd}
Vpad pad 0 dc {vdd/2} ac 1
Xpad pad vdd 0 pad_esd

.control
ac lin 1 6e9 6e9
let loss = -db(v(b2))
let next = db(v(a1))
let fext = db(v(b1))
let cpad = -1e15*imag(i(vpad))/(2*pi*frequency)
echo "loss_db_6ghz = $&loss"
echo "pad_cap_ff = $&cpad"
echo "next_db_6ghz = $&next"
echo "fext_db_6ghz = $&fext"
.endc
.end
