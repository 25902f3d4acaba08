#!/usr/bin/env bash
# Deliberate test bug: stands in for ngspice and prints a plausible delay with the output halfway between the
# rails at the end of every deck, as a run cut short before the output settled would leave it.
if [ "${1:-}" = "-v" ]; then
  echo "** ngspice stand-in with an unsettled output"
  exit 0
fi
echo "ubage delay 2.2409E-11"
echo "ubage before 0.7"
echo "ubage after 0.35"
