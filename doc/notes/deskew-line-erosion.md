# Deskew line lost the clock at ss_105c

Symptom. With 1-fin stages and 4-fin unit loads, the first sweep at ss_105c lost the clock above code 95. The edge chain found no ck0 edge at code 96, and code 95 already showed a 7.9 ps step. A waveform at code 127 showed the pulses shrinking along the line until the clock died in the middle.

Cause. The fourth stage of each cell drove the 1 fF wire to the next cell and had a 2-fin inverter with doubled loads, while the other three stages were 1-fin with internal wire only. NMOS-gate loads slow the falling output edge more than the rising one. With identical stages that asymmetry cancels in pairs, but here the even stages differed from the odd ones, so every cell added the same duty-cycle error and eight cells ate the high pulse at 6 GHz. The same unevenness made the dsk4 carry (code 15 to 16) a 5.5 ps step at ss_105c, because dsk4 sat only on stages 1 and 2.

Fix. Every stage is now a 2-fin inverter with 8-fin units, and stage 3 of each cell carries a 1 fF wire load that matches the wire on the cell output, so odd and even stages load alike. Bits dsk4 to dsk2 take whole cells for their third units. The sweep then passes at every corner (largest step 2.04 ps at ss_105c, run build/runs/deskew/ss_105c).
