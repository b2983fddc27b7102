# Own-pulse decks with a bench dq source gave a worse replica

## Symptom

To keep the own-pulse decks short, the first cut drove dq from a bench source (200 ohm, 15 ps edges) as the replica check does, instead of the serialiser. At tt_25c the rejection that the model's pulses implied at the lane's codes (rep_str 17, rep_slew 3) was 13.5 dB, against 16.8 dB in the transistor lane, and the residual at rep_str 8 peaked at 67 mV against 60 mV with the whole transmitter.

## Cause

The SST pre-drivers and the replica pre-driver read the same dq but switch at different levels, so their relative delay depends on dq's edge. The serialiser's last 2:1 stage has a weaker and slower output than the bench source.

## Fix

The own-pulse decks now send the isolated one through the serialiser's last stage (the 2:1 mux, its three retiming latches and the ck6 clock buffer), with the transmit clock and the logic data driven as tx_stimulus drives them. The earlier stages only set the bit timing, and leaving them out keeps each deck near 30 s instead of 100 s. The whole transmitter and the last stage give the same residual shape within a few mV at rep_str 8, rep_slew 1 (build/runs/model/proto/own and mini_8_1). The rejection implied at the lane's codes is 14.9 dB after this change and the edge term of the note "Own echo did not superpose from one isolated pulse", still 2 dB below the lane's figure.
