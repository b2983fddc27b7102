# Niaplex training logic, times in ps and loads in fF

set word_period 1333
set fast_period 666.5

# clocks
create_clock -name ck_tx1g5 -period $fast_period [get_ports ck_tx1g5]
create_clock -name ck_tx750 -period $word_period [get_ports ck_tx750]
create_clock -name ck_rx1g5 -period $fast_period [get_ports ck_rx1g5]
create_clock -name ck_rx750 -period $word_period [get_ports ck_rx750]

set setup_uncertainty 10
set hold_uncertainty 5
set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold $hold_uncertainty [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slice clock timing in ps: the transmit clocks from the ck_tx6 edge, the receive
# clocks from the ck0 edge after the deskew line, rxd (earliest and latest bit) from
# the ck_rx1g5 rise, and the lag of the serialiser's own ck1g5 behind ck_tx1g5. Each
# slice corner is given as drawn and with every wire load doubled (make flow-clocks).
set slice_timing {
  ss_105c         {ck_tx1g5 153.4 ck_tx750 233.3 ck_rx1g5 150.4 ck_rx750 229.9 rxd {46.2 47.7} serialiser_lag 3.6}
  ss_105c_doubled {ck_tx1g5 200.2 ck_tx750 305.7 ck_rx1g5 199.6 ck_rx750 304.5 rxd {66.2 72.3} serialiser_lag 6.7}
  ss_m20c         {ck_tx1g5 138.3 ck_tx750 210.9 ck_rx1g5 134.3 ck_rx750 205.4 rxd {41.7 42.8} serialiser_lag 4.1}
  ss_m20c_doubled {ck_tx1g5 180.3 ck_tx750 274.9 ck_rx1g5 179.3 ck_rx750 273.5 rxd {59.4 64.8} serialiser_lag 5.5}
  ff_m20c         {ck_tx1g5 78.8 ck_tx750 120.4 ck_rx1g5 75.7 ck_rx750 113.9 rxd {21.1 22.3} serialiser_lag 4.0}
  ff_m20c_doubled {ck_tx1g5 95.3 ck_tx750 145.1 ck_rx1g5 93.8 ck_rx750 141.3 rxd {28.4 31.2} serialiser_lag 4.0}
}

# The flow times both library corners in one session, where a span of latencies
# would set each clock's early edge against its own late one at the ports, which no
# reconvergence removes. There every clock takes the ss_m20c latency, which puts each
# word clock near the middle of its spread behind the gearbox clock, and the rest of
# that spread over all slice corners goes into the uncertainty between the two. The
# flow bench sets NIAPLEX_SLICE_CORNER and times each slice corner alone against the
# matching library corner.
set slice_corner all
set reference_corner ss_m20c
if {[info exists ::env(NIAPLEX_SLICE_CORNER)] && $::env(NIAPLEX_SLICE_CORNER) ne ""} {
  set slice_corner $::env(NIAPLEX_SLICE_CORNER)
  if {![dict exists $slice_timing $slice_corner]} {
    error "NIAPLEX_SLICE_CORNER $slice_corner is not a slice corner of the SDC"
  }
}

# a term's earliest and latest value at the slice corner, or over all of them
proc slice_term {name} {
  global slice_timing slice_corner
  if {$slice_corner ne "all"} {
    set values [dict get $slice_timing $slice_corner $name]
    return [list [lindex $values 0] [lindex $values end]]
  }
  set early {}
  set late {}
  dict for {corner terms} $slice_timing {
    set values [dict get $terms $name]
    if {$early eq {} || [lindex $values 0] < $early} { set early [lindex $values 0] }
    if {$late eq {} || [lindex $values end] > $late} { set late [lindex $values end] }
  }
  return [list $early $late]
}

set latency_corner $slice_corner
if {$slice_corner eq "all"} {
  set latency_corner $reference_corner
}
foreach clock {ck_tx1g5 ck_tx750 ck_rx1g5 ck_rx750} {
  set_clock_latency -source [dict get $slice_timing $latency_corner $clock] [get_clocks $clock]
}

# word clock behind gearbox clock: a late word clock costs setup from word to gearbox
# and hold from gearbox to word, an early one the reverse
if {$slice_corner eq "all"} {
  foreach side {tx rx} {
    set fast ck_${side}1g5
    set word ck_${side}750
    set lags {}
    dict for {corner terms} $slice_timing {
      lappend lags [expr {[dict get $terms $word] - [dict get $terms $fast]}]
    }
    set lags [lsort -real $lags]
    set reference [expr {[dict get $slice_timing $reference_corner $word] - [dict get $slice_timing $reference_corner $fast]}]
    set later [expr {[lindex $lags end] - $reference}]
    set earlier [expr {$reference - [lindex $lags 0]}]
    set_clock_uncertainty -from [get_clocks $word] -to [get_clocks $fast] -setup [expr {$setup_uncertainty + $later}]
    set_clock_uncertainty -from [get_clocks $word] -to [get_clocks $fast] -hold [expr {$hold_uncertainty + $earlier}]
    set_clock_uncertainty -from [get_clocks $fast] -to [get_clocks $word] -setup [expr {$setup_uncertainty + $earlier}]
    set_clock_uncertainty -from [get_clocks $fast] -to [get_clocks $word] -hold [expr {$hold_uncertainty + $later}]
  }
}

# The two word clocks are mesochronous. Words cross in a Gray FIFO and the control
# and status buses through bus_sync, so only the skew across each bus is bounded.
foreach {from to} {ck_tx1g5 ck_rx1g5 ck_tx1g5 ck_rx750 ck_tx750 ck_rx1g5 ck_tx750 ck_rx750} {
  set_max_delay $word_period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_max_delay $word_period -ignore_clock_latency -from [get_clocks $to] -to [get_clocks $from]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $to] -to [get_clocks $from]
}

# port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# txd leaves on the rising edge of ck_tx1g5, and the serialiser's capture latches
# close on the falling edge of its own ck1g5. The same latch took every bit in the
# serialiser's 2:1 stage with 66.5 ps of setup and 28.8 ps of hold.
set serialiser_setup 67
set serialiser_hold 30
lassign [slice_term serialiser_lag] lag_early lag_late
set_output_delay -clock ck_tx1g5 -clock_fall -max [expr {$serialiser_setup - $lag_early}] [get_ports {txd[*]}]
set_output_delay -clock ck_tx1g5 -clock_fall -min [expr {-$serialiser_hold - $lag_late}] [get_ports {txd[*]}]

# rxd leaves the demultiplexer's last latches after the rise of ck_rx1g5 and is
# captured on its falling edge
lassign [slice_term rxd] rxd_early rxd_late
set_input_delay -clock ck_rx1g5 -max $rxd_late [get_ports {rxd[*]}]
set_input_delay -clock ck_rx1g5 -min $rxd_early [get_ports {rxd[*]}]

# codes and driver controls settle within half a word
set codes [get_ports {tx_idle rep_en rep_str[*] rep_slew[*] trim0[*] trim1[*] dsk[*]}]
set_output_delay -clock ck_tx750 -max [expr {$word_period / 2}] $codes
set_output_delay -clock ck_tx750 -min 0 $codes

# sideband to the far die, whose word clock is mesochronous to ours
set_output_delay -clock ck_tx750 -max [expr {$word_period / 2}] [get_ports sb_*_o]
set_output_delay -clock ck_tx750 -min 0 [get_ports sb_*_o]
set_false_path -from [get_ports sb_*_i]

# reset and the role strap are asynchronous, each released through a synchroniser
set_false_path -from [get_ports {rst_n role_strap}]

# APB on ck_rx750, 400 ps of the cycle outside the logic each way
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock ck_rx750 -max 400 $apb_inputs
set_input_delay -clock ck_rx750 -min 0 $apb_inputs
set_output_delay -clock ck_rx750 -max 400 $apb_outputs
set_output_delay -clock ck_rx750 -min 0 $apb_outputs
