#!/bin/sh
echo $$ > abc_silent.pid
cat > /dev/null
exec sleep 3600
