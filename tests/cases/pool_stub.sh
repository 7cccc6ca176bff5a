#!/bin/sh
# Stand-in for ngspice in the pool tests. It runs the deck's "*stub " lines as
# shell commands, so each test deck says what to print, how long to take and
# how to exit. Its --version banner carries STUB_VERSION.
if [ "$1" = --version ]; then
    echo "******"
    echo "** pool_stub ${STUB_VERSION:-1}"
    exit 0
fi
if [ "$1" != -b ] || [ ! -r "$2" ]; then
    echo "pool_stub: expected -b and a readable deck"
    exit 64
fi
sed -n 's/^\*stub //p' "$2" > stub.sh
. ./stub.sh
