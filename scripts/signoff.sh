#!/usr/bin/env bash
# Sign-off run with its verdict
set -uo pipefail

config="$1"
shift
out="build/signoff_$(basename "$config" .toml).txt"
mkdir -p build
command -v signoff > /dev/null || { echo "signoff: the signoff command is not on PATH" >&2; exit 1; }

signoff run "$config" "$@" 2>&1 | tee "$out"
status=${PIPESTATUS[0]}
verdict=$(tail -n 1 "$out")

# Accept only PASS or OPEN, and only with the exit status that goes with them
case "$verdict" in
    "SIGNOFF PASS "*|"SIGNOFF OPEN "*)
        [ "$status" -eq 0 ] || { echo "signoff: exit $status after '$verdict'" >&2; exit 1; } ;;
    *)
        echo "signoff: last line is '$verdict' (exit $status)" >&2
        exit 1 ;;
esac
