#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: prints fixed codes."""
import sys

assert "--pulses" in sys.argv and "--out" in sys.argv
print("code_trim0 = -3")
print("code_trim1 = 4")
print("code_rep_str = 17")
print("code_rep_slew = 3")
print("code_dsk = 40")
print("training_cycles = 1250")
print("training_time_us = 1.667")
