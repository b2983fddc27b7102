Training logic
==============

The training logic is synthesisable SystemVerilog in ``rtl/``, with ``niaplex_logic`` as its top. One instance sits beside each slice. It serialises the transmit words, receives the decisions, trims both slicers, finds the echo lag, strength and slew of the replica, places the receive clock with the deskew code and checks the link, all in agreement with the partner die over a sideband of plain CMOS wires. One end leads and the other follows, chosen by the ``role_strap`` input.

Clocks and data path
--------------------

The logic runs on the two word clocks of the slice, ``ck_tx750`` and ``ck_rx750``, with the gearboxes on ``ck_tx1g5`` and ``ck_rx1g5``. ``txd`` is launched on the rising edge of ``ck_tx1g5`` (the serialiser takes it on the falling edge), and ``rxd`` is captured on the falling edge of ``ck_rx1g5``. The two ends are mesochronous.

The sequencer, its measurements, its time-outs and the codes all run on the transmit word clock. The receive word clock stops whenever the deskew line loses the forwarded clock, so the received words reach the transmit side through a Gray-pointer FIFO, and a stopped clock shows up there as missing words and ends in a time-out. The registers sit on the receive word clock with the APB port, and control and status cross in both directions through a request and acknowledge handshake (``bus_sync``).

.. list-table:: Modules
   :header-rows: 1
   :widths: 18 60

   * - Module
     - Job
   * - ``niaplex_logic``
     - top: resets, crossings, code overrides, own data
   * - ``tx_gearbox``
     - 16:8 onto ``txd``, low byte first, ``txd[0]`` leaves first
   * - ``rx_gearbox``
     - 8:16 from ``rxd`` with a bit slip, ``rxd[0]`` earliest
   * - ``prbs7_gen``, ``prbs7_check``
     - PRBS-7 (x^7 + x^6 + 1), 16 bits a word, and a self-synchronising checker with error and ones counts
   * - ``gray_fifo``
     - received words from the receive to the transmit word clock
   * - ``bus_sync``, ``sync2``, ``reset_sync``
     - control and status crossings, two-flop synchronisers, reset release on each clock
   * - ``sideband``
     - one message out and one in over the sideband wires
   * - ``train_seq``
     - phases, handshakes, steps and time-outs
   * - ``train_meas``
     - measuring windows: majority, echo lags, level and edge correlations, eye windows
   * - ``slew_pick``
     - slew code from the sweep's edge sums
   * - ``dsk_ramp``
     - moves ``dsk`` toward its target by one code a word cycle
   * - ``regs``
     - APB registers
   * - ``bit_count16``
     - ones of a 16-bit word, for the checker and the measuring windows

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 8 50

   * - Port
     - Dir
     - Meaning
   * - ``rst_n``
     - in
     - asynchronous reset, released on each clock through ``reset_sync``
   * - ``role_strap``
     - in
     - 1 for the leader, loaded into CTRL.role after reset
   * - ``ck_tx1g5``, ``ck_tx750``, ``txd[7:0]``, ``tx_idle``
     - in, out
     - transmit side of the slice
   * - ``rep_en``, ``rep_str[4:0]``, ``rep_slew[1:0]``
     - out
     - replica on, strength and slew
   * - ``ck_rx1g5``, ``ck_rx750``, ``rxd[7:0]``
     - in
     - receive side of the slice
   * - ``trim0[5:0]``, ``trim1[5:0]``, ``dsk[6:0]``
     - out
     - slicer trims (two's complement) and deskew code
   * - ``sb_toggle_o``, ``sb_phase_o[2:0]``, ``sb_pass_o``
     - out
     - sideband message to the partner
   * - ``sb_toggle_i``, ``sb_phase_i[2:0]``, ``sb_pass_i``
     - in
     - sideband message from the partner
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``, ``prdata[31:0]``, ``pready``, ``pslverr``
     - in, out
     - APB on ``ck_rx750``, no wait states

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 50

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - read/write
     - [0] start (a rising edge starts training at the leader), [1] role (1 leader, reset from ``role_strap``), [3:2] pattern after lock (0 PRBS-7, 1 clock pattern, 2 silent), [7:4] lag base in words (reset 8), [11:8] receive bit slip
   * - 0x04
     - STATUS
     - read
     - [3:0] state (0 idle, 1 restart, 2 handshake, 3 steps, 4 waiting for the partner, 5 lock, 6 fail), [6:4] phase, [7] lock, [8] fail, [12:9] fail cause, [13] slew flag, [18:14] echo lag, [19] role, [20] status valid
   * - 0x08
     - CODES
     - read/write
     - [5:0] trim0, [13:8] trim1, [20:16] rep_str, [22:21] rep_slew, [30:24] dsk. Reads give the codes at the slice, writes set the override values.
   * - 0x0C
     - OVERRIDE
     - read/write
     - [4:0] override enables of trim0, trim1, rep_str, rep_slew and dsk (an overridden dsk still moves one code a word cycle)
   * - 0x10
     - ERRCOUNT
     - read
     - [15:0] PRBS-7 checker errors counted since lock, saturating near 2000
   * - 0x14
     - TIMEOUTS
     - read/write
     - [7:0] acknowledge time-out in units of 4 word cycles (reset 32), [15:8] phase time-out in units of 16 (reset 128), [23:16] received-word time-out in word cycles (reset 32)

Sideband
--------

A message is a toggle of ``sb_toggle_o`` with a phase number on ``sb_phase_o`` and a pass bit on ``sb_pass_o``. The number and pass bit are set three word cycles before the toggle and held at least three after it, and each end receives the message through two-flop synchronisers, so the number is settled whenever the synchronised toggle moves. Phase number 0 means restart.

The leader requests phase p with (p, 1). The follower sets its driver for the phase, holds it for the pipeline depth (8 word cycles) and acknowledges with (p, 1). Both ends then run their steps, and the follower acknowledges a second time with (p, pass) when its steps are done. The leader moves to the next phase only when its own steps are done and that second acknowledgement has passed. The follower acts on the phase number it receives: it takes only phase 0 or the phase after its last one, and answers anything else with (0, 0), which makes the leader restart. A follower that comes out of reset sends (0, 0) on its own, so the leader restarts the training instead of waiting for a time-out.

Training sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 28 28

   * - Phase
     - Leader drives
     - Follower drives
     - Leader trains
     - Follower trains
   * - 1
     - silent
     - silent
     - offset trim
     - offset trim
   * - 2
     - PRBS-7
     - silent
     - echo lag, strength, slew
     - deskew
   * - 3
     - silent
     - PRBS-7
     - deskew
     - echo lag, strength, slew
   * - 4
     - PRBS-7
     - silent
     - echo lag again at the trained dsk, strength again
     -
   * - 5
     - silent
     - PRBS-7
     -
     - echo lag again at the trained dsk, strength again
   * - 6
     - silent
     - silent
     - offset trim, replica on
     - offset trim, replica on
   * - 7
     - PRBS-7
     - PRBS-7
     - check
     - check

Every measurement is a window of received words that starts 8 word cycles (the pipeline depth) after the codes it measures were set, so the decisions in it were made with those codes. Each word's counts are registered in the cycle it arrives and added to the window's sums in the next, and the result comes three word cycles after the last word: one sums it, one registers the window's sums and each edge reading, and one forms the result from them, so that no path of the measuring logic holds more than a few additions in one word cycle at the slow library corner (see the note "Transmit word clock misses setup at the slow library corner"). The steps work as follows.

* Offset trim. A six-bit successive approximation runs on both slicers at once with the replica off. Each step takes the majority of 64 decisions of the slicer (even bits for slicer 0, odd bits for slicer 1). The trip point rises with the code, so a majority of zeros clears the trial bit. A result at either end of the code range fails the step.
* Echo lag. With the replica off and the far end silent, the decisions of 8 words are correlated with the own bits at 32 lags, from ``lag base`` words back, in four windows of eight lags each (lags 0 to 7, then 8 to 15, and so on), requested 10 word cycles apart so that their pipeline waits overlap. Each window returns its best lag, and a later window replaces the best so far only with more agreement, so a tie keeps the lower lag, as one search over all 32 would. The lag with the most agreement is accepted only when two thirds of the bits agree, or the step fails. Eight lags a window rather than 32 at once take about three quarters of the search's logic away (32 sixteen-bit correlations and accumulators were about 6,000 of the logic's 18,700 cells in the flow's synthesis) for about 30 word cycles more per search. Disagreement is not counted, because the echo adds to the own level, and because with the sample on an own edge the PRBS-7 recursion makes a third bit disagree with three quarters of the decisions (see the note "Echo lag search took a PRBS-7 alias at an own-edge phase").
* Strength. With the replica on, a five-bit binary search counts agreement with the own bit at the echo lag on bits whose neighbours are equal to it. More than half in agreement means the replica is too weak.
* Slew. dsk is swept over codes 0 to 64 in steps of 4, and at each step four own rising edges around the echo lag are correlated with the decisions at slew 0, 3, 1 and 2 in turn, over 8 words at each code. An edge reads 2 × agree - count, so it reads above zero when a residual follows the own edge, which means the replica is too slow. An edge is used only where codes 0 and 3 read at least half its edges apart. Such an edge lies on the edge term of the residual, because in the tail of the settled residual every code reads too slow and before the edge code 0 reads too fast as well. The readings of each code are summed over every edge used in the sweep. The code is then taken from the first pair of codes whose sums differ in sign, and of the two the one whose sum is nearer zero (the slower one on a tie). Codes beyond that pair are not compared, since the sums need not keep falling past the turn. For example, the far end of case normal_phase5 summed 284, -72, -240 and -333 at codes 0 to 3, so the pair is 0 and 1 and code 1 is kept. The sum over the whole edge is used because the code where the reading turns moves with the phase along the edge. At tt_25c the turn lies between codes 0 and 1 early on the edge and between 1 and 2 later, so a search at any one phase lands on either side (see the note "Slew search took a coin toss between two codes"). Only rising edges are counted because the slew code moves mostly the replica's rising edge, while its falling edge lags the pad's at every code. While slew is measured the strength alternates word by word between the trained code and the next one up, so the bias of the settled residual cancels and only the edge term is left. If fewer than 64 edges are used over the sweep, the slew keeps its default (1) and STATUS.slew_flag is set. A follower, which has deskewed before, returns dsk to its trained code afterwards.
* Deskew. A sweep visits every code from 0 and stops at the first passing run with a failing code on each side. A window passes only with no checker error and 40 to 60 % ones over 64 bits. The two ends of the run are then walked one code at a time, from two codes inside the run outward to the first failing code, so both ends are measured again. dsk goes to the middle of the run only if both walks ended at a failing code. A run that reaches either end of the range is never used, and the sweep resumes above it. With no whole run by code 127 the step fails. The sweep visits every code, not every fourth, because the failing gap between two runs is only one to three codes wide in the model at tt_25c (see the note "Deskew sweep stepped over narrow failing gaps").
* Check. With both ends sending PRBS-7 at their trained codes, 1024 decisions must have no checker error and 40 to 60 % ones.

dsk always moves through ``dsk_ramp``, one code a word cycle, so a new code never makes a runt clock. A reset clears it at once.

Time-outs and fail causes
-------------------------

Every wait has a time-out on the transmit word clock. The cause of a failure stays in STATUS until the leader starts again, or at a follower until the next restart request.

.. list-table::
   :header-rows: 1
   :widths: 8 16 60

   * - Cause
     - Name
     - Raised when
   * - 1
     - trim
     - a slicer trim ends at either end of its range
   * - 2
     - echo
     - no echo lag has two thirds of the bits in agreement
   * - 3
     - deskew
     - no whole passing run is found
   * - 4
     - ack
     - the partner does not acknowledge a request (TIMEOUTS[7:0])
   * - 5
     - phase
     - a phase does not finish, or the next request does not come (TIMEOUTS[15:8])
   * - 6
     - data
     - a measuring window sees no received word for TIMEOUTS[23:16] cycles, as when the receive word clock stops
   * - 7
     - check
     - the final check sees an error or a ones count outside 40 to 60 %
   * - 8
     - partner
     - the partner reports a failed step, or keeps restarting

Verification
------------

``make -f tb/logic.mk logic-lint`` runs Verilator 5.046 with ``-Wall`` over ``rtl/*.sv``, and ``make -f tb/logic.mk logic-synth`` synthesises the top in Yosys 0.69 through ``read_slang`` and fails on any latch. ``python3 tb/logic_bench.py`` is the logic bench. It runs a plain Icarus reset test, which counts the output bits of ``niaplex_logic`` that are unknown after reset with the clocks running, and then the cocotb cases. Each case joins two logic instances by their sideband wires alone and puts each around its own end of the link model, with its own pulse file, echo phase, skew and noise seed. The bench turns ``txd`` into own symbols, ``tx_idle`` into silent symbols and the partner's ``txd`` into far symbols, steps the model once a word and drives ``rxd`` with the decisions. It stops an end's receive clocks where the model marks no running clock or where a case asks for it. Every case checks that dsk moves by at most one code a word cycle at both ends outside a reset, and that no output is unknown. In the bench a code change reaches the FIFO output 7 word cycles later, one less than the pipeline depth that the logic allows for.

The cases run in Verilator (``--timing``), each from one build of the bench, because Icarus spent about 50 of the 60 CPU seconds of a case in its interpreter. Verilator is two-state, so its outputs are never unknown. The reference case (``normal_phase0``) therefore runs a second time in Icarus, and the bench fails unless both runs give the same checks, figures and trace word for word. That run and the reset test are where the bench looks for unknown values. ``--simulator icarus`` runs every case in Icarus as before.

The bench runs as many cases at once as the one-minute load average leaves cores idle, at least two, and the block decks of the pulse file get the same count. ``--jobs`` sets the count, and the environment variable ``NIAPLEX_LOGIC_JOBS`` caps it on a shared machine. The bench prints the CPU seconds of its stages to stderr.

.. list-table:: Bench cases
   :header-rows: 1
   :widths: 22 60

   * - Case
     - Expected
   * - ``normal_phase0`` to ``normal_phase7``
     - both ends lock at eight arrival phases over one UI, with trims within 2 codes of the model's trip crossing, dsk within 2.5 codes of the middle of the model's whole run, strength within 2 codes of the model's null, no error in the mission traffic after lock, STATUS and CODES read back over APB
   * - ``roles_swapped``
     - the same with the near end following
   * - ``trim_out_of_range``, ``no_echo_lag``, ``no_whole_run``
     - calibration can't succeed (trips 250 mV off, echo pulse zero, a deskew line that doesn't move), and the near end fails with cause trim, echo or deskew
   * - ``silent_partner``
     - the partner answers but its driver stays silent, so deskew fails
   * - ``partner_never_answers``
     - the sideband into the near end is cut, so the request times out (cause ack)
   * - ``late_far_prbs``
     - the near end receives the partner's first PRBS 100 words after the partner acknowledged, and both ends must still lock, with the near end's codes checked as in the normal cases
   * - ``eye_at_low_end``, ``eye_at_high_end``
     - a skew puts a passing run against an end of the range, and the logic centres on a whole run elsewhere
   * - ``receive_clock_stops``
     - the near end's receive word clock stops during its deskew sweep, which ends in a data time-out
   * - ``follower_reset``, ``leader_reset``
     - one end is reset in phase 3 and both ends train again to lock

Results
-------

The codes and training times below come from the logic bench of the CI run of commit 9e47c49 (run folder ``build/signoff/niaplex/spec/logic/tt_25c`` of that clean clone), with the pulse file that ``benches/characterise.py`` made in that run. All 20 cases passed (``failures = 0``), and every locked end of the nine arrival-phase and role cases kept slew 1. The three calibration cases failed with the right cause (``cal_fail_cases = 3``), and the reset test found no unknown output (``reset_unknown_outputs = 0``). The trip points, residual echo and word cycles of each phase further down are from the logic bench run by ``signoff sim signoff/niaplex.toml logic`` at tt_25c on commit 533f423, before the echo search took four windows and each window's result three cycles.

.. list-table:: Codes found at the near end against the model (tt_25c)
   :header-rows: 1
   :widths: 18 14 14 14 14 14 20

   * - Case
     - trim0
     - trim1
     - rep_str
     - rep_slew
     - dsk
     - Model's whole run
   * - normal_phase0
     - -13
     - -5
     - 16
     - 1
     - 35
     - 7 to 64
   * - normal_phase2
     - -13
     - -5
     - 16
     - 1
     - 50
     - 22 to 79
   * - normal_phase4
     - -13
     - -5
     - 16
     - 1
     - 65
     - 37 to 94
   * - normal_phase6
     - -13
     - -5
     - 16
     - 1
     - 80
     - 52 to 110

On the pulse file of commit 533f423's run, whose mismatch sample trained to trim codes -24 and -14, the model put the trip points at the silent signal centre at trim codes -23.6 and -13.9, and the settled residual of the replica is smallest at rep_str 16. Its worst-phase residual echo at rep_str 16 is 72.9, 3.8, 19.3 and 34.5 mV at slew codes 0 to 3, so code 1 is the best by far. dsk lands within one code of the middle of the whole run in every case.

.. list-table:: Word cycles of each phase, case normal_phase0, logic bench on commit 533f423
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 14

   * - Phase
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Total
   * - Word cycles
     - 150
     - 933
     - 974
     - 150
     - 149
     - 150
     - 106
     - 2631 (3.51 µs)

Over the eight arrival phases the training took 2631 to 2811 word cycles (3.51 to 3.75 µs) on commit 533f423, and 2805 to 2949 (3.74 to 3.93 µs) in the CI run of commit 9e47c49, where the echo search's four windows and each window's result three cycles after its last word added 138 to 174 word cycles. The 2 µs stretch row of the training time is not met. Most of it is the deskew sweep, which visits every code at 7 word cycles a code and stops at the second failing gap, up to one UI and a run above code 0. The slew sweep reads four codes of 8 words at each of its 17 steps, and it is about 470 word cycles longer than the sweep and search of commit 0f4d977 (the span of the alternating strength in the traces of normal_phase0 on both commits). A phase ends when both ends are done, so much of that is hidden behind the partner's deskew. The training grew by 30 to 223 word cycles over the eight arrival phases, most at the early ones, where the deskew is shortest (223 in phase 3 of normal_phase0, 974 word cycles against 751).

Verilator reports no warning with ``-Wall``. Generic synthesis in Yosys gives 11682 cells, 2091 of them flip-flops, and no latch (``make logic-synth`` on commit 9e47c49, ``build/logic/stat.txt``), against 16701 and 1950 on commit 533f423.

The trace below shows the training of case normal_phase0 in the CI run of commit 9e47c49: the deskew code and the verdict of every deskew window at both ends, and the trims and replica codes, over transmit word cycles. The thick band of rep_str is the strength alternating while slew is measured, and rep_slew steps through 0, 3, 1 and 2 at each step of the slew sweep's staircase in dsk. It was drawn with ``python3 tb/plot_training_trace.py build/signoff/niaplex/spec/logic/tt_25c/cases/normal_phase0/trace.json --out doc/training_trace.png`` in that run's clean clone.

.. image:: training_trace.png
