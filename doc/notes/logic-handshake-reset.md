# Sideband handshake after a reset

## Symptom

In the logic bench on the synthetic development pulse file (build/runs/logic/bench_synth), the case partner_never_answers ended with the leader waiting as a follower in phase 0 instead of failing with an acknowledge time-out, and the case follower_reset ended in FAIL with cause ack. The trace also showed that in every case the leader started training before its CTRL.start was written.

## Cause

The role bit of CTRL takes the strap value in the first receive-clock cycle after reset, and the control crossing captured CTRL in that same cycle, so the sequencer first saw the follower role and announced itself as a follower. The partner's reply then restarted it as a leader without any start. After a follower reset, the follower's sideband output dropped with the reset, the leader took that as a restart and sent its request while the follower was still in reset, and it then waited for an acknowledgement that never came. The follower's own announcement arrived while the leader was waiting and was ignored.

## Fix

The register block tells the sequencer when the control bits hold the strap value, and a change of role sends the sequencer back to idle. A leader waiting for the acknowledgement of its restart request sends the request again when the follower announces itself (at most three times). Both cases pass (build/runs/logic/bench_synth).
