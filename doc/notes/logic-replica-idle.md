# Replica running while the driver is idle

## Symptom

Found by reading the logic and the replica netlist, not in a simulation. Once the strength phase has trained the replica, the training sequencer drives rep_en from rep_trained in every later phase, silent ones too (S_ENTER, S_HOLD and the deskew step of rtl/train_seq.sv). While the driver is idle the logic still sends the PRBS word to the serialiser, so dq keeps toggling, and the replica takes dq straight into its slew stage with no idle gate (spice/replica.sp). In a phase where an end is silent, such as the leader's deskew phase or the second offset trim, its replica would put its whole swing on the hybrid with no echo to cancel it.

No bench showed it. The logic bench and the link model take a silent end as having no own signal at all, and the lane runs the transistors at fixed codes with the driver on.

## Fix

rtl/niaplex_logic.sv gates rep_en with the idle flag that goes to the driver, so the replica runs only while the driver does, on the same word. The sequencer's own rep_en is unchanged, and the model's view of a silent end (no own signal) is now what the slice does.

## Check

The logic bench counts the words in which rep_en is high while tx_idle is high, outside reset, and every case checks that there are none (near_replica_off_while_idle and far_replica_off_while_idle). On a copy with the gate taken out again, the bench gave 31 failed checks, among them 1273 such words at the near end of the normal cases from word 1150 on (`signoff sim signoff/niaplex.toml logic --corner tt_25c --out build/runs/logic_nofix` in that copy). With the gate it gave 0 failures, 3 calibration-failure cases and the same 2631 training cycles (build/runs/logic_gate).
