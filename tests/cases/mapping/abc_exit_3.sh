#!/bin/sh
yosys-abc "$@" < /dev/null
exit 3
