#!/bin/sh
# Session clock of the characteriser

# Find the ngspice session above the shell that runs this
pid=$PPID
for level in 1 2 3 4; do
    name=$(cat "/proc/$pid/comm" 2>/dev/null)
    [ "$name" = ngspice ] && break
    pid=$(cut -d ' ' -f 4 "/proc/$pid/stat" 2>/dev/null)
    [ -n "$pid" ] || break
done
if [ "$name" != ngspice ]; then
    printf '\nusage %s %s no session found\n' "$1" "$2"
    exit 0
fi

# Print the wall clock and the CPU seconds of the session on a line of their
# own, because ngspice may have left a progress line unfinished
set -- "$1" "$2" $(cat "/proc/$pid/stat")
ticks=$(getconf CLK_TCK)
printf '\nusage %s %s %s %s %s\n' "$1" "$2" "$(date +%s.%N)" $(( ${16} + ${17} )) "$ticks"
