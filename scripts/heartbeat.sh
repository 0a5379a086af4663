#!/usr/bin/env bash
# Long command with a progress line each minute
set -uo pipefail
label=$1
shift
started=$(date +%s)
"$@" &
pid=$!

# Report elapsed time and the decks ngspice is running
while kill -0 "$pid" 2> /dev/null; do
    for _ in $(seq 60); do
        kill -0 "$pid" 2> /dev/null || break
        sleep 1
    done
    kill -0 "$pid" 2> /dev/null || break
    # Name only this tree's decks, since other runs may share the machine
    decks=$(for pid in $(pgrep ngspice); do
        case $(readlink "/proc/$pid/cwd") in "$PWD"*) ps -o args= -p "$pid" ;; esac
    done | grep -o '[^ ]*\.sp' | sed 's|.*/spec/||; s|/run\.sp$||' | sort | tr '\n' ' ')
    echo "$label: $(( ($(date +%s) - started) / 60 )) min, ngspice running ${decks:-nothing}"
done
wait "$pid"
