#!/usr/bin/env python3
"""Stand-in training script for the model stage tests: exits 0 with a garbled code."""
print("code_trim0 = -3")
print("code_trim1 = 4")
print("code_rep_str = seventeen")
print("code_rep_slew = 3")
print("code_dsk = 40")
print("training_time_us = 1.667")
