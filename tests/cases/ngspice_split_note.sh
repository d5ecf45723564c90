#!/usr/bin/env bash
# Stand-in ngspice for the run tests: a note on stderr arrives while a value is half printed
# on stdout, as ngspice's gmin-stepping note did in an ff 125 degC .ac of the sizer check
set -euo pipefail
printf 'v(out) = '
echo 'Note: Starting dynamic gmin stepping' >&2
echo '9.9989701168e-01'
printf 'Note: Dynamic gmin stepping completed' >&2
