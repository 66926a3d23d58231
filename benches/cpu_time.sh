#!/bin/sh
# prints the CPU time of the ngspice run that calls it from its .control section (shell sh .../cpu_time.sh)
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{ print $4 }' "/proc/$pid/stat")
  [ "$(cat "/proc/$pid/comm")" = ngspice ] && break
done
if [ "$pid" -le 1 ]; then
  echo "cpu_time.sh: no ngspice above this shell" >&2
  exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / hz }' "/proc/$pid/stat"
