#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: the simulation could not run, codes or not."""
import sys

for name, value in (("trim0", -3), ("trim1", 4), ("rep_str", 17), ("rep_slew", 3), ("dsk", 40)):
    print(f"code_{name} = {value}")
print("error: Icarus build failed", file=sys.stderr)
sys.exit(2)
