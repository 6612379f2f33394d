#!/usr/bin/env bash
# Netlists one xschem schematic into an ngspice deck, in batch mode without an X display.
# usage: xschem/netlist.sh SCHEMATIC DECK
set -u
if [ $# -ne 2 ]; then
    echo "usage: $0 SCHEMATIC DECK" >&2
    exit 2
fi
schematic=$1
deck=$2
root=$(cd "$(dirname "$0")/.." && pwd)
rm -f "$deck"

command -v xschem >/dev/null || { echo "$0: xschem is not on PATH" >&2; exit 1; }
[ -f "$schematic" ] || { echo "$0: no schematic $schematic" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "$0: PDK_ROOT is not set" >&2; exit 1; }
python=$root/.venv/bin/python
[ -x "$python" ] || { echo "$0: no $python for the net check of the deck; run make first" >&2; exit 1; }

# xschem keeps start-up files in ~/.xschem, and a HOME inside the build folder
# keeps a user's own xschemrc and recent files out of the netlist. Each run takes a
# HOME of its own, because tests netlist benches side by side.
mkdir -p "$root/build/xschem" "$(dirname "$deck")"
home=$(mktemp -d "$root/build/xschem/home.XXXXXX") || { echo "$0: cannot make a HOME in build/xschem" >&2; exit 1; }
trap 'rm -rf "$home"' EXIT
mkdir -p "$home/.xschem"
folder=$(cd "$(dirname "$deck")" && pwd)
name=$(basename "$deck")

# xschem exits 0 after a missing symbol or a malformed file, so its messages decide.
log=$(HOME=$home xschem -n -s -q -x -r --rcfile "$root/xschemrc" -o "$folder" -N "$name" \
      "$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")" </dev/null 2>&1)
status=$?
problems=$(printf '%s\n' "$log" | grep -iE 'error|warning|not found|missing|unable|malformed|skip record|shorted|undriven')
if [ -s "$deck" ]; then
    problems+=$'\n'$(grep 'IS MISSING' "$deck")

    # xschem names a net that no label names netN, which in our benches is a pin left open
    problems+=$'\n'$(grep -v '^\*' "$deck" | grep -E '(^|[[:space:]])net[0-9]+([[:space:]]|$)' | sed 's/^/a net without a label: /')
    grep -qvE '^[[:space:]]*([*.+]|$)' "$deck" || problems+=$'\n'"the deck holds nothing but comments and dot lines"
fi
if [ $status -ne 0 ] || [ -n "${problems//$'\n'/}" ] || [ ! -s "$deck" ]; then
    echo "$0: netlisting $schematic failed (xschem exit $status)" >&2
    printf '%s\n' "$log" "$problems" >&2
    rm -f "$deck"
    exit 1
fi

# A misspelled label still makes a legal deck, on a net that reaches one terminal.
nets=$(PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} "$python" -m moonlit.checks.benchnets \
       --schematic "$schematic" "$deck" 2>&1)
status=$?
if [ $status -ne 0 ]; then
    echo "$0: netlisting $schematic failed on its nets (net check exit $status)" >&2
    printf '%s\n' "$nets" >&2
    rm -f "$deck"
    exit 1
fi
printf '%s\n' "$nets"
echo "netlisted $schematic into $deck"
