# Slicer clock duty cycle off by up to 17 ps

## Symptom

The clock path alone (benches/deskew_clock.py at code 0, seventh clock edge, build/runs/deskew/clock) gives a ck0 duty cycle of 53.5 % at tt_25c, 51.7 % at ff_m20c, 56.0 % at ss_m20c and 60.2 % at ss_105c. ck180 rises on the falling edge of the split clock, so at ss_105c the odd bits are sampled about 17 ps away from where the even bits are, against 2 ps in the timing budget. At code 64 and ss_105c the duty cycle is 50.0 % (build/runs/deskew/ss_check), so the error depends on the code.

## Cause

Not found yet. The receiver's self-bias, the line's uneven rise and fall under NMOS-gate loads and the splitter are the candidates; the ck0 to ck180 skew has not been measured on its own.

## Fix

None yet. The lane still meets the eye-width row at both slow corners (0.69 UI at ss_105c, 0.75 UI at ss_m20c in the CI run of signoff), so the error is carried as a known shortfall of the timing budget.
