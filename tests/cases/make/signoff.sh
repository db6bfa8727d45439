#!/usr/bin/env bash
# Sign-off stand-in for the make tests
verdict=$1
status=$2

# Print a report line, then the verdict unless it is none
echo "stand-in sign-off: ${*:3}"
if [ "$verdict" != none ]; then
    echo "SIGNOFF $verdict x"
fi
exit "$status"
