#!/bin/sh
# Yosys 0.69 starts an -exe program through sh once per ABC run, as "-s -f <script>" for a mapping and as
# "-c <commands>" to convert the Liberty into the cache of ABC, and writes nothing to its input.
if [ $# -eq 3 ] && [ "$1" = -s ] && [ "$2" = -f ]; then
    :
elif [ $# -eq 2 ] && [ "$1" = -c ]; then
    :
else
    echo "abc_run.sh: refused arguments: $*" >&2
    exit 2
fi
# exec keeps the process id that the line names
echo "abc_run.sh: process $$ runs yosys-abc $*"
exec yosys-abc "$@" </dev/null
