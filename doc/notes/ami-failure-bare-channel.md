# Failed AMI_Init that handed back the bare channel

## Symptom

A caller that passes the victim column alone, as pyibis-ami's get_init does (num_aggressors 0), got AMI_Init's failure ("no own column") and then showed the impulse matrix it had passed in. The eye came from the bare channel, with no hybrid and no echo, and nothing said that the model had not run.

## Cause

AMI_Init returned 0 with the reason in its message and left the matrix alone. pyibis-ami does not check the return value, and a caller that does not read the message can't tell a failed call from a model that returns its input.

## Fix

AMI_Init zeroes every column of the matrix that it was given on any failure, including a call without a memory handle, so such a caller sees a shut eye. tests/test_ami.py checks this for a victim-only call through ctypes, for the same call built by get_init and run by pyibis-ami, and for a garbled own_column, which also gives zeros and the failure message.

A tool that passes no aggressor columns still can't carry the own echo, because the own driver's path to the near pad is one of the columns. The model refuses such a call.
