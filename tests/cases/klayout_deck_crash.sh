#!/bin/sh
# Planted DRC case: put on PATH as `klayout` (run_drc.py calls `klayout -b -r DECK ...` through
# the shell). The maximal and the antenna deck crash; every other deck runs the real KLayout
# named by $REAL_KLAYOUT.
case "$*" in
  *sg13g2_maximal.drc*|*antenna.drc*) echo "planted crash of a rule deck: $*" >&2; exit 3 ;;
esac
exec "$REAL_KLAYOUT" "$@"
