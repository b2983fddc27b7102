#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: training ends in FAIL."""
import sys

print("code_trim0 = -3")
print("error: near_locks: state fail", file=sys.stderr)
sys.exit(1)
