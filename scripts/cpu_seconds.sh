#!/bin/sh
# ------------------------------------------------------------------------
# cpu_seconds.sh   CPU seconds of the ngspice run that calls it
# ------------------------------------------------------------------------
# A deck's .control block calls it through 'shell' as its last step,
# with the file to write, because ngspice takes a '>' on its command
# line for its own output. The run folder then holds the run's CPU time,
# which the CI run's budget table is read from.

out=${1:?usage: cpu_seconds.sh FILE}

pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        ticks=$(getconf CLK_TCK)
        awk -v ticks="$ticks" '{ printf "%.1f\n", ($14 + $15) / ticks }' /proc/$pid/stat > "$out"
        exit $?
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_seconds.sh: no ngspice among the callers" >&2
exit 1
