#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: training ends in FAIL with every code read back."""
import sys

for name, value in (("trim0", -3), ("trim1", 4), ("rep_str", 17), ("rep_slew", 3), ("dsk", 40)):
    print(f"code_{name} = {value}")
print("training_passed = 0")
print("error: near_locks: state fail, cause prbs_errors", file=sys.stderr)
sys.exit(1)
