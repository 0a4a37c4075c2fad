#!/bin/sh
# CPU seconds of the calling ngspice

# Walk up to the ngspice process
pid=$PPID
name=""
while [ "$pid" -gt 1 ]; do
    name=$(cat /proc/$pid/comm)
    [ "$name" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$name" != ngspice ]; then
    echo "cpu_seconds: no ngspice among the parents" >&2
    exit 1
fi

# Print user plus system time
awk -v ticks="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / ticks }' /proc/$pid/stat
