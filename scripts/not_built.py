#!/usr/bin/env python3
"""Targets of later work"""

import sys

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "this target"
    sys.exit(f"{target}: not built yet (listed in signoff/pending)")
