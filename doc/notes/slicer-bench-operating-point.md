# Slicer bench lost a sample to the operating point

## Symptom

In the run of the crossed-trim fault at ss_m20c (build/runs/slicer/faultcopy2/build/runs/slicer/ss_m20c_first/s17/step1), the second trim step of sample s17 (codes -6 and 2) stopped before the transient began. ngspice reported singular matrices at the internal drain nodes of the trim varactors (n.xsa1.n16#di, n.xsa0.n13#di), gmin and source stepping both failed, and the run ended with "Transient op failed, timestep too small". The bench counted the sample as failed and exited with 1, so the fault's figure (24.3 mV over the other 19 samples) would not have counted as a catch.

## Cause

Each trim varactor has its drain and source on the trim line and its gate on xn or xp, so its internal drain node is tied down only through the device. For this one sample, code and corner the operating point search found no path there. The same deck converged as soon as every node had a 1 Tohm shunt to ground (`.options rshunt=1e12`). The circuit is the same as in the clean slicer, so the clean bench could meet this too.

## Fix

When ngspice reports that the operating point could not be simulated, benches/slicer.py runs the same step once more with `.options rshunt=1e12` and keeps the first log as run_no_shunt.log. Any other failure, or a second one, still fails the sample. With and without the shunt, a sweep of sample s01 at tt_25c gave trip points equal to within 1e-10 V (build/runs/slicer/check/shunt). Rerun with the retry, s17 at ss_m20c gave a residual of 24.47 mV with no saturation (build/runs/slicer/faultcopy2/build/runs/slicer/ss_m20c/s17).
