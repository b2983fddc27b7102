Deskew line delay against code, forwarded clock pad to ck0, and slicer clock phase
.include spice/rxclk.sp
.include spice/fwd_line.sp
.include spice/bench_drivers.sp

* The ff_m20c runs stalled now and then on a collapsed time step during the supply
* ramp. A 1 Tohm shunt on every node keeps the matrix regular and draws under a pA.
.option rshunt=1e12

* supply
* Every code starts from a supply ramp with uic. The line parks at the rails
* with no clock, and its operating point with all units off does not converge,
* so the bench never asks for one.
Vdd vdd 0 PWL(0 0 50p {vdd})
Vload vload 0 PWL(0 0 50p {vdd})
Vref reference 0 {vdd}
Rref reference 0 1meg

* far end
* The forwarded clock idles near mid-rail, as a silent driver does, and then runs
* at 6 GHz with 15 ps edges. The idle sits 5 % below mid-rail because at ff_m20c
* the pad settles a few millivolts above the driver's level, and an idle at
* exactly vdd/2 then counted as a clock edge.
Vck far_in 0 PWL(0 0 50p {0.45*vdd} 140p {0.45*vdd} 147.5p 0 200p 0 215p {vdd} 283.33p {vdd} 298.33p 0 366.67p 0) r=200p
Xfar far_in far_pad vdd 0 far_end
Xline far_pad ckf_pad chan_line
Xpad ckf_pad vdd 0 pad_esd
Cw_ckf ckf_pad 0 {1f*wire_scale*cap_scale}

* deskew code, driven as by a logic output
Vd0 code0 0 0
Vd1 code1 0 0
Vd2 code2 0 0
Vd3 code3 0 0
Vd4 code4 0 0
Vd5 code5 0 0
Vd6 code6 0 0
Rd0 code0 dsk0 1k
Rd1 code1 dsk1 1k
Rd2 code2 dsk2 1k
Rd3 code3 dsk3 1k
Rd4 code4 dsk4 1k
Rd5 code5 dsk5 1k
Rd6 code6 dsk6 1k

Xdut ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd 0 rxclk

* slicer clock loads as in the receiver level
* Both slicers with their latches, the first divider on ck0, the dummy divider on
* ck180 and the retiming latch, which takes both phases. The slicers see a fixed
* 10 mV input at their common mode and trim code 0. They have a supply of their
* own, so that the current in Vdd is the clock path's alone.
Vrxn rxn 0 0.6
Vrxp rxp 0 0.61
Xsa0 rxp rxn ck0 0 0 0 0 0 0 op0 on0 vload 0 strongarm
Xsr0 on0 op0 s0 s0b vload 0 sr_latch
Xsa1 rxp rxn ck180 0 0 0 0 0 0 op1 on1 vload 0 strongarm
Xsr1 on1 op1 s1 s1b vload 0 sr_latch
Xdiv3 ck0 d3 d3b vload 0 clk_div2
Xdummy ck180 dd dbd vload 0 clk_div2
Xrt s0 ck180 ck0 r0 vload 0 dmx_latch
Cw_ck0 ck0 0 {2f*wire_scale*cap_scale}
Cw_ck180 ck180 0 {2f*wire_scale*cap_scale}
Cw_op0 op0 0 {1f*wire_scale*cap_scale}
Cw_on0 on0 0 {1f*wire_scale*cap_scale}
Cw_op1 op1 0 {1f*wire_scale*cap_scale}
Cw_on1 on1 0 {1f*wire_scale*cap_scale}
Cw_s0 s0 0 {1f*wire_scale*cap_scale}
Cw_s0b s0b 0 {1f*wire_scale*cap_scale}
Cw_s1 s1 0 {1f*wire_scale*cap_scale}
Cw_s1b s1b 0 {1f*wire_scale*cap_scale}
Cw_r0 r0 0 {1f*wire_scale*cap_scale}
Cw_d3 d3 0 {1f*wire_scale*cap_scale}
Cw_d3b d3b 0 {1f*wire_scale*cap_scale}
Cw_dd dd 0 {1f*wire_scale*cap_scale}
Cw_dbd dbd 0 {1f*wire_scale*cap_scale}

.control
let supply = @vref[dc]
let half = supply/2
let period = 1/6e9
let failed = 0
let previous = 0
let first = 0
let step_max = -1e9
let step_min = 1e9
let monotonic = 1
let phase_max = 0
let code = 0
let stop = 4e-9

foreach b6 0 1
foreach b5 0 1
foreach b4 0 1
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  let level = $b0*supply
  alter vd0 dc = $&level
  let level = $b1*supply
  alter vd1 dc = $&level
  let level = $b2*supply
  alter vd2 dc = $&level
  let level = $b3*supply
  alter vd3 dc = $&level
  let level = $b4*supply
  alter vd4 dc = $&level
  let level = $b5*supply
  alter vd5 dc = $&level
  let level = $b6*supply
  alter vd6 dc = $&level
  tran 1p $&stop 0 5p uic

  * Follow the seventh clock edge down the line, cell by cell, once the clock has
  * run for a nanosecond. A line that passes a first edge can still lose a running
  * clock, so the first edge is not enough. Every hop is shorter than a clock
  * period, so the first crossing after the previous one belongs to the same edge
  * even when the whole delay spans several periods.
  let start = -1
  meas tran start when v(ckf_pad)=$&half rise=7 > /dev/null
  let edge = start
  if edge <= 0
    let failed = 1
  end
  foreach tap xdut.line0 xdut.line1 xdut.line2 xdut.line3 xdut.line4 xdut.line5 xdut.line6 xdut.line7 xdut.line8 xdut.line9 xdut.line10 xdut.line11 xdut.line12 xdut.line13 xdut.line14 xdut.line15 xdut.line16 ck0
    let next = -1
    meas tran next when v($tap)=$&half rise=1 td=$&edge > /dev/null
    if next <= edge
      let failed = 1
    end
    let edge = next
  end
  let delay = (edge - start)*1e12

  * slicer clock phase
  * ck180 must rise half a period after the ck0 edge just followed. Its first
  * rise after that edge is taken, and one outside the period fails the code.
  let rise180 = -1
  meas tran rise180 when v(ck180)=$&half rise=1 td=$&edge > /dev/null
  let spacing = rise180 - edge
  if spacing <= 0
    let failed = 1
  end
  if spacing >= period
    let failed = 1
  end
  let phase = abs(spacing - period/2)*1e12
  echo "code $&code delay_ps $&delay phase_ps $&phase"
  if phase > phase_max
    let phase_max = phase
  end

  if code > 0
    let step = delay - previous
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    if step <= 0
      let monotonic = 0
    end
  else
    let first = delay
  end
  let previous = delay
  let code = code + 1

  * The next code runs only as long as this edge took plus a margin that
  * covers the next ck180 rise and a few steps.
  let stop = edge + 150e-12
  if failed > 0
    let stop = 4.5e-9
  end
  destroy all
end
end
end
end
end
end
end

let range = previous - first
if failed > 0
  echo "deskew: an edge was not found, no figures"
else
  echo "step_max_ps = $&step_max"
  echo "step_min_ps = $&step_min"
  echo "range_ps = $&range"
  echo "monotonic = $&monotonic"
  echo "phase_error_ps = $&phase_max"
end
.endc
.end
