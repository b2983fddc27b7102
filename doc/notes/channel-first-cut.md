# Channel first cut missed the loss and coupling rows

## Symptom

The first cut of `channel3` took its values from lossless line formulas: 0.7 nH and 0.28 pF for 50 ohm and 14 ps, mutual inductance of 0.1 of the self inductance, 7 fF of mutual capacitance and a skin-effect onset at 1.5 GHz with 2 ohm of skin resistance. An AC run of the victim between 50 ohm ports, set up like the channel testbench (tt_25c, in build/runs/channel/tune), gave these figures at 6 GHz:

| Figure | First cut | Row | Final |
|---|---|---|---|
| loss_db_6ghz | 1.94 | 2.4 to 2.6 | 2.51 |
| next_db_6ghz | -33.9 | at least -32 | -29.9 |
| fext_db_6ghz | -41.4 | at least -36 | -34.1 |

## Cause

The line is short and lossy. At 6 GHz the 20 ohm of DC resistance is close to the line's reactance, so the weak-coupling formulas that predicted -30 dB NEXT and -34 dB FEXT overstate both by 4 to 7 dB. The loss was low because most of the 2.5 dB is already the DC divider (1.58 dB between 50 ohm ports), and 2 ohm of skin resistance added too little on top.

Raising the skin resistance also raises the low-frequency inductance of the R parallel L cells, which stretched the delay to 19 ps below 2 GHz.

## Fix

We moved the skin onset to 3 GHz and raised the skin resistance to 10.2 ohm, which sets the loss to 2.51 dB. The external inductance dropped to 0.45 nH to pay for the cells' internal inductance, and the capacitance rose to 0.30 pF. The line delay is now 15 ps from the S21 phase between 4 and 6 GHz, and |Z0| is about 55 ohm at 15 GHz. The mutual inductance went up to 0.28 and the mutual capacitance to 8 fF, which puts NEXT and FEXT 2 dB inside their rows.

The final figures come from benches/channel.sp at tt_25c in build/runs/channel/deck_tt, and the same four came out of `signoff sim` with the deck registered in a scratch configuration.
