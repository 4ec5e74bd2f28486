#!/bin/sh
# The CPU seconds so far of the ngspice run that calls this from its .control block (shell sh $ROOT/bench/cpu.sh),
# printed as a figure: the user and system time of the nearest ancestor process named ngspice, from /proc.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    # a leading newline: ngspice's own progress lines end in a carriage return, not a newline
    awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.1f\n", ($14 + $15) / tick}' "/proc/$pid/stat"
    exit 0
  fi
done
echo "cpu.sh: no ngspice process above this one" >&2
exit 1
