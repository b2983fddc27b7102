Deskew line delay against code, forwarded clock pad to ck0, and slicer clock phase
.include spice/rxclk.sp
.include spice/fwd_line.sp
.include spice/bench_drivers.sp

* The ff_m20c runs stalled now and then on a collapsed time step during the supply
* ramp. A 1 Tohm shunt on every node keeps the matrix regular and draws under a pA.
.option rshunt=1e12

* supply
* The run starts from a supply ramp with uic. The line parks at the rails with
* no clock, and its operating point with all units off does not converge, so the
* bench never asks for one.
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
* The sources stay at DC here, so that a run of one code can set them, and the
* control block turns them into a counter.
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


* hold of each code, in periods of the clock
* Ten periods hold every code at ss_105c. benches/deskew_bench.py sets each
* segment's own even count from a short run of its longest code.
.param hold_periods = 10
Vhold hold_periods 0 {hold_periods}
Rhold hold_periods 0 1meg

* codes swept
* benches/deskew_bench.py runs the sweep in segments side by side, each from its
* own supply ramp.
.param first_code = 0
.param last_code = 127
Vfirst first_code 0 {first_code}
Rfirst first_code 0 1meg
Vlast last_code 0 {last_code}
Rlast last_code 0 1meg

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

* code counter
* The code counts up from first_code to last_code in one run, one step at a time
* as the training logic moves dsk, with all bits switching together in 15 ps.
* Each code is held for hold_periods clock periods, where the logic holds 8.
* The followed edge reaches the pad about 290 ps after a step, once the decoder
* outputs have settled, and at ss_105c its ck180 rise comes 1.18 ns later at
* code 127, which leaves 200 ps of a 10-period hold before the next step. An
* even count keeps every followed edge on the same phase of the dividers on ck0
* and ck180, whose loads move the delay by 0.14 ps and the ck180 spacing by up
* to 0.3 ps between the two phases. The first code is measured from 0.95 ns, so
* that it follows the seventh edge.

* The code sits at 0 through the supply ramp and steps to first_code at 0.95 ns,
* because the dividers come out of the ramp in a phase against each other that
* depends on the code. Segments that ramped at their own first code measured the
* ck180 errors from code 64 on 0.11 to 0.14 ps below the run that counts from 0.
* The code that lands from 0 comes out up to 0.3 ps off, and
* benches/deskew_bench.py drops it.
let first_code = @vfirst[dc]
let last_code = @vlast[dc]
let hold = @vhold[dc]*period
let base = 950e-12
let slew = 15e-12
let weight = 1
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6
  set points = ( 0 0 )
  let level = 0
  let code = first_code
  while code <= last_code
    let change = base + (code - first_code)*hold
    let next = supply*(floor(code/weight) % 2)
    if next <> level
      let settled = change + slew
      set points = ( $points $&change $&level $&settled $&next )
      let level = next
    end
    let code = code + 1
  end
  alter $source pwl = [ $points ]
  let weight = 2*weight
end

* nodes measured
save ckf_pad xdut.line0 xdut.line1 xdut.line2 xdut.line3 xdut.line4 xdut.line5 xdut.line6 xdut.line7 xdut.line8 xdut.line9 xdut.line10 xdut.line11 xdut.line12 xdut.line13 xdut.line14 xdut.line15 xdut.line16 ck0 ck180
let stop = base + (last_code - first_code + 1)*hold
tran 1p $&stop 0 5p uic

let code = first_code
while code <= last_code
  let change = base + (code - first_code)*hold
  let next_change = change + hold

  * Follow the first clock edge a period or more after the step down the line,
  * cell by cell. Every hop is shorter than a clock period, so the first
  * crossing after the previous one belongs to the same edge even when the
  * whole delay spans several periods. A line that drops the edge picks up one
  * after the next step, and that fails the code. ngspice keeps a measured time
  * to seven digits and hands a vector to a command with six, which is 0.5 ps
  * late in the run, so every search starts 1 ps ahead of the crossing before
  * it, and the delay and the ck180 spacing are measured as differences.
  let after = change + period
  let lost = 0
  let start = -1
  meas tran start when v(ckf_pad)=$&half rise=1 td=$&after > /dev/null
  let edge = start
  if edge <= change
    let lost = 1
  end
  foreach tap xdut.line0 xdut.line1 xdut.line2 xdut.line3 xdut.line4 xdut.line5 xdut.line6 xdut.line7 xdut.line8 xdut.line9 xdut.line10 xdut.line11 xdut.line12 xdut.line13 xdut.line14 xdut.line15 xdut.line16 ck0
    let last = edge - 1e-12
    let next = -1
    meas tran next when v($tap)=$&half rise=1 td=$&last > /dev/null
    if next <= edge
      let lost = 1
    end
    let edge = next
  end
  let lag = -1
  meas tran lag trig v(ckf_pad) val=$&half rise=1 td=$&after targ v(ck0) val=$&half rise=1 td=$&last > /dev/null
  let delay = lag*1e12

  * slicer clock phase
  * ck180 must rise half a period after the ck0 edge just followed. Its first
  * rise after that edge is taken, and one outside the period, or after the
  * next step, fails the code.
  let early = edge - 1e-12
  let spacing = -1
  meas tran spacing trig v(ck0) val=$&half rise=1 td=$&last targ v(ck180) val=$&half rise=1 td=$&early > /dev/null
  if spacing <= 0
    let lost = 1
  end
  if spacing >= period
    let lost = 1
  end
  if edge + spacing >= next_change
    let lost = 1
  end
  let phase = abs(spacing - period/2)*1e12

  * time from the step to the ck180 rise, which sizes the hold
  let used = (edge + spacing - change)*1e12
  echo "code $&code delay_ps $&delay phase_ps $&phase"
  echo "hold code $&code used_ps $&used"
  if lost > 0
    echo "deskew: code $&code lost its edge or ran past the next step"
    let failed = 1
  end
  if phase > phase_max
    let phase_max = phase
  end

  if code > first_code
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
