# Own bits at the far bump read a bit early with doubled wires at ss_105c

## Symptom

In the CI run of commit 95553ab the doubled-wire lane at ss_105c stopped after its transient with "no alignment over 48 bits below 3 errors (best 14)", so the stretch row of the eye height was not measured there. The far bits had arrived without error: read again from the run's rxd, all 280 matched at offset 4, and the sign of the slicer input agreed with every label.

## Cause

The lane reads the slice's own bits at the far bump during the far-silent prefix, from the centre of own bit 0 as the transmit stimulus places it (tx_stimulus.first_bit_time, with the pad delay measured at tt_25c) onward, and the reader takes the bit phase from the crossings within half a UI. With the serialiser's new clocking (doc/notes/serialiser-setup.md) dq leaves ck_tx6 up to 110 ps later at ss_105c with doubled wires, so own bit 0 reached the far bump more than half a UI after that time and the first bit read was the idle level before it. measure.align searches an offset into the sent bits only, forward, so it found no fit. Read one bit later, the same run's own bits matched all 100 compared bits.

## Fix

The lane reads the own bits from two bits in (lane.OWN_READ_LATE_BITS), so own data that arrive up to one and a half UI late still start inside the sent stream, and align finds the offset as at the other corners. Re-reading the six CI lanes of commit 95553ab with the new reader (a script that calls figures_of_main_run on their lane.dat, run outside CI) gave 0 own errors over 120 bits at every corner and wire scale, the same far, rejection, eye and energy figures as the run printed, and at ss_105c with doubled wires 280 far bits with no error, 79.4 mV and 0.875 UI of eye and 17.1 dB of rejection. tests/test_lane.py reads a stream that arrives 0 to 1.2 UI late and one read at the nominal time that fails.
