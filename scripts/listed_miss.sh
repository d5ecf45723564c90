#!/usr/bin/env bash
# Own check with a listed miss
#
# usage: scripts/listed_miss.sh KEY REPORT PATTERN -- COMMAND...
# Runs COMMAND. Where it fails and KEY is listed in tests/listed_misses.txt, every cause in the
# report's Causes section must match PATTERN, and the miss is printed without failing; any other
# cause fails. A listed miss whose command passes fails too, so that its line is dropped.
set -euo pipefail

key=$1 report=$2 pattern=$3
shift 3
[ "${1:-}" = "--" ] && shift
list=tests/listed_misses.txt
listed=$(grep -c "^$key " "$list" 2> /dev/null || true)

rm -f "$report"
if "$@"; then
    if [ "$listed" != 0 ]; then
        echo "listed-miss: $key passes but is listed in $list; drop its line" >&2
        exit 1
    fi
    exit 0
fi
if [ "$listed" = 0 ]; then
    exit 1
fi
if [ ! -f "$report" ]; then
    echo "listed-miss: $key failed and wrote no report $report" >&2
    exit 1
fi
causes=$(sed -n '/^## Causes/,/^## /p' "$report" | grep '^- ' || true)
if [ -z "$causes" ]; then
    echo "listed-miss: $key failed and its report names no cause" >&2
    exit 1
fi
other=$(grep -v -E -- "$pattern" <<< "$causes" || true)
if [ -n "$other" ]; then
    echo "listed-miss: $key failed for a cause that is not its listed miss:" >&2
    echo "$other" >&2
    exit 1
fi
echo "== listed miss $key (does not fail CI): $(grep "^$key " "$list" | cut -d' ' -f2- | sed 's/^ *//')"
echo "$causes"
