* Parts of the rxclk stand-ins for the deskew bench tests

* stamp
* The node holds the time of the first rise of in through mid-rail plus offset,
* at 1 V per ns. The offset keeps it off the mid-rail idle of the forwarded clock.
.subckt dsk_stub_stamp in stamp vdd vss params: offset=25m
Btrip trip vss V = 0.5 + 0.5*tanh(200*(v(in, vss) - v(vdd, vss)/2 - offset))
Barm vss armed I = v(trip, vss)*(1 - v(armed, vss))
Carm armed vss 1p
Bstamp vss stamp I = 1m*(1 - v(armed, vss))
Cstamp stamp vss 1p
.ends

* hop
* The hop adds base, and extra while bit is high, to the delay on before (in ns).
* Its tap is a function of time alone, a clock of the pad's period that rises
* over 20 ps and crosses mid-rail exactly that delay after the stamp plus whole
* periods. A linear interpolation between two time points then finds the crossing
* where it was put. The tap idles low until its first edge.
.subckt dsk_stub_hop stamp before after out bit vdd vss params: base=10p extra=0 period=166.67p
Bafter after vss V = v(before, vss) + 1e9*(base + (v(bit, vss) > v(vdd, vss)/2 ? extra : 0))
Bphase phase vss V = 1e9*time - v(stamp, vss) - v(after, vss)
Bwrap wrap vss V = v(phase, vss) - 1e9*period*floor(v(phase, vss)/(1e9*period) + 0.25)
Bout out vss V = v(phase, vss) < -0.25e9*period ? 0 : v(vdd, vss)*min(max(min(0.5 + v(wrap, vss)/0.02, 0.5 - (v(wrap, vss) - 0.5e9*period)/0.02), 0), 1)
.ends

* delayed copy
* A lossless line, driven ideally and matched, repeats in exactly delay later.
* ngspice 45 has crashed on these lines after some tens of transients in one
* session, so only the single-run clock stand-ins use them.
.subckt dsk_stub_copy in out vss params: delay=10p
Bin drive vss V = v(in, vss)
T1 drive vss late vss Z0=50 TD={delay}
R1 late vss 50
Bout out vss V = v(late, vss)
.ends

* switched copy
* The copy is delay late, plus low_extra while low is high and high_extra while
* high is. Each choice has its own line from in, because a line behind a
* switched line output stalled ngspice 45.
.subckt dsk_stub_select in out low high vdd vss params: delay=10p low_extra=1p high_extra=1p
X00 in d00 vss dsk_stub_copy delay={delay}
X01 in d01 vss dsk_stub_copy delay={delay + low_extra}
X10 in d10 vss dsk_stub_copy delay={delay + high_extra}
X11 in d11 vss dsk_stub_copy delay={delay + low_extra + high_extra}
Blow fromlow vss V = v(low, vss) > v(vdd, vss)/2 ? v(d01, vss) : v(d00, vss)
Bhigh fromhigh vss V = v(low, vss) > v(vdd, vss)/2 ? v(d11, vss) : v(d10, vss)
Bout out vss V = v(high, vss) > v(vdd, vss)/2 ? v(fromhigh, vss) : v(fromlow, vss)
.ends
