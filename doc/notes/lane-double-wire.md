# Lane stops before its transient with every wire load doubled

## Symptom

In the CI run of signoff on a clean clone (build/signoff/niaplex/spec/lane/ss_105c_wire_scale_2.0 and ss_m20c_wire_scale_2.0), both doubled-wire lanes of the stretch row stopped before the transistor transient, so the stretch row of the eye height was printed as not measured.

- ss_m20c: the short transmitter deck that times own bit 0 at dq for the model's echo phase stopped with "dq does not carry the own bits in the window". dq did not match the sent own bits in either polarity.
- ss_105c: the model's fine slicer-trip deck stopped with "slicer 0 code -32: the ramp does not cross its trip point".

The same two steps pass at every corner with the wire loads as drawn, in the same run.

## Cause

There are two circuit failures, both at the slow corners only, and one bench window that was too tight. Each was found by running the failing deck on its own with the inner nets saved (build/runs/double-wire).

### The serialiser's 2:1 stage misses its setup time

The transmit dividers start in the state that the stimulus assumes. ck_tx1g5 rises on ck_tx6 edge 0 at both slow corners, 197 ps after it at ss_m20c and 219 ps after it at ss_105c with doubled wires. The failure is further down, in the last stage of the serialiser.

The even and odd bits of the 4:2 stage change on every ck3 edge, and ck3 is ck6 divided and buffered, so each change comes a delay d after a rising edge of ck6. The 2:1 stage takes them into Xl6_e and Xl6_o0, which are open while ck6 is low and close on the next rising edge of ck6, one ck6 period (167 ps) after the edge that started d. At ss_m20c we measured d from ck6 rising through q3 and ck3 to the change of the even bit:

| Wires | ck6 to q3 | q3 to ck3 | ck3 to even | d | Left before Xl6_e closes |
|---|---|---|---|---|---|
| as drawn | 39 ps | 29 ps | 30 ps | 98 ps | 69 ps |
| doubled | 53 ps | 38 ps | 39 ps | 130 ps | 37 ps |

As drawn, fa follows the even bit 43 ps after it changes, so the stage has about 26 ps to spare. With doubled wires the latch's inner node x has only reached 0.39 V when ck6 rises, and the keeper pulls it back. Over the 25 ck6 periods after 1 ns, fa took 6 of the 25 even bits wrong and fx (the first odd latch) 6 of the 25 odd bits. Every error is a zero that follows a one in the same half and is sent as a one: x must then rise through two series PMOS, which is the slower way. dq therefore carries the own bits with many zeros turned to ones, and the lane's check finds no offset at which they match. The CI run's transmitter deck at ss_105c shows the same (ck_tx1g5 at 219 ps, dq high from 0.11 ns to 2.1 ns). That corner never reached this check in the CI run, because its block decks stopped first.

Runs: build/runs/double-wire/tx_ss_m20c_w1 and tx_ss_m20c_w2 (lane's transmitter deck, 40 bits, serialiser nets saved).

### The slicer's SR latch misses late decisions at ss_105c

With doubled wires at ss_105c the StrongARM resolves late. For inputs 10 to 20 mV from its trip, its falling output reaches 0.2 vdd 0.83 to 0.91 UI after the rising clock edge, against 0.64 to 0.74 UI as drawn (0.88 to 0.98 UI against 0.69 to 0.79 UI at 5 to 10 mV). The clock falls at 1 UI and the precharge pulls both outputs back up, so the set or reset pulse into the SR latch is cut short. In the fine trip deck, slicer 1 at code 0 decided 0 on its first samples, about 10 mV below its trip. r rose to 0.65 V and fell back within half a UI, and q fell to 0.25 V and came back to 1. The SR latch therefore keeps its last bit over a band of inputs about its trip point. The fine ramp spans 40 mV about the coarse fit and does not get out of that band, which is the reported stop.

We took the band as the trip going up less the trip going down. It includes up to two ramp steps of read delay (3.3 mV on a 40 mV ramp, 10 mV on a 120 mV ramp), and a band within one step of zero is no band at all.

| Corner | Wires | Band, slicer 0 (codes -32, 0, 31) | Band, slicer 1 |
|---|---|---|---|
| tt_25c | as drawn | 0.8, 1.0, 0.9 mV | 0.9, 2.7, 0.7 mV |
| tt_25c | doubled | 2.6, 4.2, 2.7 mV | 2.7, 4.3, 4.4 mV |
| ss_105c | as drawn | 2.7, 4.2, 2.8 mV | 4.1, 4.0, 2.8 mV |
| ss_105c | doubled | 41.0, 55.5, 41.2 mV | 40.9, 50.9, 41.1 mV |
| ss_m20c | as drawn | 2.9, 2.6, 1.1 mV | 2.7, 4.3, 2.7 mV |
| ss_m20c | doubled | 13.9, 20.2, 13.7 mV | 13.8, 20.1, 13.6 mV |
| ff_m20c | as drawn | -0.6, -0.6, -0.7 mV | 1.0, 0.8, -0.9 mV |
| ff_m20c | doubled | -0.5, 1.0, 0.8 mV | 0.9, 0.8, -0.8 mV |

The bands come from the block decks of the model bench (`signoff sim signoff/niaplex.toml model --corner CORNER`, both stages, copied to build/runs/double-wire/signoff/model_CORNER), over 120 mV at ss_105c with doubled wires and over 40 mV elsewhere. The slicer nets were saved in build/runs/double-wire/trip_nodes_ss_105c_w1 and trip_nodes_ss_105c_w2 (the fine decks about the CI run's coarse fits).

### The transmitter's start check was too tight

The lane accepted ck_tx1g5 up to 215 ps after ck_tx6 edge 0. With doubled wires at ss_105c it comes at 219 ps, so the check would have called a correct start a wrong one.

## Fix

Two bench fixes, both in the block decks and the lane bench.

- The start window of ck_tx1g5 now ends at 240 ps. The latest correct start is 219 ps (ss_105c, doubled wires), and the earliest wrong one is one ck_tx6 period after the fastest correct one, 255 ps at ff_m20c. tests/test_lane.py checks 219 ps against 255 ps.
- A fine trip deck whose ramp does not cross runs again over 120 mV and then over 400 mV about the coarse fit. The trip is the middle of the band, and the pulse file now also holds the band of every slicer and code (slicers.hysteresis) and the span used (slicers.trip_span). As drawn every fine ramp crosses, so the trips and the model figures are unchanged. tests/test_characterise.py covers a slicer with a known band, one whose band is wider than the fine span, and one that never crosses.

A transmitter deck whose dq does not carry the own bits now says how many bits differ at the best offset.

Neither circuit failure is fixed here. The 2:1 stage needs its even and odd bits to change near the middle of the ck6 period at every corner, and d grows from 1.18 UI as drawn to 1.56 UI with doubled wires at ss_m20c. A fix must also keep the hold time at ff_m20c, which was not measured here. A change to the divider's clock phase or to the latch sizes moves every transmit timing that the stimulus and the logic rely on. The slicer needs a faster StrongARM or an SR latch that flips on a shorter pulse, which moves its offset, its trim range and its load on the hybrid.

## Status

Both circuit failures are mended. The serialiser's first divider now takes ck_tx6 ahead of two ck6 buffers (doc/notes/serialiser-setup.md), and the SR latch takes a short set pulse, with a band of at most 5.8 mV at ss_105c with doubled wires, half of which the model takes off its voltage margin (doc/notes/slicer-sr-latch-band.md). In the CI run of commit 95553ab the model bench at wire_scale 2 ran to the end at all four corners, and the doubled-wire lane at ss_m20c printed every figure (83.5 mV of eye). The one at ss_105c received every far bit and stopped on its reading of the own bits at the far bump, which is mended too (doc/notes/lane-own-bits-late.md). The sections below describe the failures as they were.

## The lane past the stop, by hand

To see what the transistor lane gives beyond the stop, we trained the logic on the doubled-wire model of each slow corner with the echo phase taken from the phase of dq's edges alone, which is all that the echo phase uses, and ran the lane outside signoff with those codes (`python3 benches/lane.py --corner CORNER --wire-scale 2 --codes ... --no-model`). The lane bench itself stopped at the alignment of the far bits (ss_105c, 7 errors in the best 48-bit window) and of the own bits at the far bump (ss_m20c, 12), so the figures below were taken from its transient by the bench's own measurements with the alignment searches allowed up to 40 errors in 48 bits. This is not a measurement of the project, and the rejection was taken while dq carried other bits than the own ones.

| Corner | Codes | Eye height | Eye width | Far errors | Own errors | Rejection |
|---|---|---|---|---|---|---|
| ss_105c | -31, -15, 15, 3, 30 | 115.7 mV | 0.786 UI | 35 of 280 | 55 of 120 | 21.3 dB |
| ss_m20c | -30, -16, 15, 1, 48 | 105.2 mV | 0.836 UI | 0 of 280 | 26 of 120 | 21.7 dB |

As drawn, the CI run on commit 1c6a61a gave 121.2 mV and 112.6 mV of eye height, no errors, and 26.6 dB and 26.8 dB of rejection at the same corners.

The eye at the slicer input stays well above the stretch row of 45 mV, and the sign of every sample agrees with its label, so the far errors arise after the slicer input. At ss_105c the far errors fit the slicer's SR latch above, and at both corners the own errors fit the serialiser's 2:1 stage. Runs: build/runs/double-wire/train_CORNER_w2 (training) and lane_hand_CORNER_w2 (lane).

## Model figures with doubled wires

The model bench now runs its stage a second time with wire_scale 2, after the stage as drawn, and prints the same figures with the prefix w2_. A second stage that stops prints none of its figures and says why on stderr, and the figures as drawn stand. At the slow corners it stops at the transmitter deck, as the lane does.

| Corner | Timing margin | Voltage margin | Eye height | Eye width | Codes (trim0, trim1, rep_str, rep_slew, dsk) |
|---|---|---|---|---|---|
| tt_25c as drawn | 0.226 UI | 25.2 mV | 114.5 mV | 0.827 UI | -24, -15, 16, 2, 65 |
| tt_25c doubled | 0.271 UI | 32.6 mV | 100.9 mV | 0.783 UI | -25, -15, 16, 1, 65 |
| ss_105c as drawn | 0.267 UI | 29.4 mV | 95.0 mV | 0.826 UI | -25, -14, 15, 1, 46 |
| ss_105c doubled | stopped | | | | |
| ss_m20c as drawn | 0.293 UI | 30.3 mV | 91.6 mV | 0.829 UI | -28, -15, 15, 1, 50 |
| ss_m20c doubled | stopped | | | | |
| ff_m20c as drawn | 0.320 UI | 47.3 mV | 139.2 mV | 0.843 UI | -22, -14, 18, 1, 74 |
| ff_m20c doubled | 0.245 UI | 29.5 mV | 129.9 mV | 0.819 UI | -24, -15, 18, 2, 61 |

The training passed at every corner where it ran. Runs: `signoff sim signoff/niaplex.toml model --corner CORNER`, copied to build/runs/double-wire/signoff/model_CORNER. The figures as drawn equal those of the CI run on commit 1c6a61a.
