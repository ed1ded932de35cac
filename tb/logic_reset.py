#!/usr/bin/env python3
"""logic_reset: SAR logic outputs after reset in Icarus"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from logic_bench import Testbench, run

BENCH = Testbench("logic_reset", "unknown_outputs", "unknown output bits")


if __name__ == "__main__":
    run(BENCH)
