#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: FAIL with every code but no reason given."""
import sys

for name, value in (("trim0", -3), ("trim1", 4), ("rep_str", 17), ("rep_slew", 3), ("dsk", 40)):
    print(f"code_{name} = {value}")
sys.exit(1)
