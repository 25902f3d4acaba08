#!/usr/bin/env bash
# Deliberate test bug: stands in for ngspice and fails every delay deck at a slew listed in
# UBAGE_TEST_FAIL_SLEWS, so that a build meets failed decks. Every other run goes to UBAGE_TEST_NGSPICE.
set -u
if [ "${1:-}" = "-b" ] && [ -f "${2:-}" ]; then
  title=$(head -n 1 "$2")
  for slew in $UBAGE_TEST_FAIL_SLEWS; do
    case "$title" in
      "* ubage delay of "*", input slew $slew ps")
        echo "Error: planted failure of the deck at $slew ps"
        exit 1
        ;;
    esac
  done
fi
exec "$UBAGE_TEST_NGSPICE" "$@"
