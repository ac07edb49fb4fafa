#!/usr/bin/env python3
"""Runs a shell command and prints the CPU seconds of it and its children as a figure line."""

import resource
import subprocess
import sys

if __name__ == "__main__":
    done = subprocess.run(sys.argv[1:], shell=len(sys.argv) == 2)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    sys.exit(done.returncode)
