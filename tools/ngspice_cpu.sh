#!/bin/sh
# prints the CPU seconds of the ngspice process that runs this script, as a figure line
pid=$$
while [ "$pid" -gt 1 ]; do
  name=$(cut -d' ' -f2 "/proc/$pid/stat")
  if [ "$name" = "(ngspice)" ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_seconds = %.1f\n", ($14 + $15) / ticks}' "/proc/$pid/stat"
    exit 0
  fi
  pid=$(cut -d' ' -f4 "/proc/$pid/stat")
done
echo "Error: no ngspice process above this script" >&2
exit 1
