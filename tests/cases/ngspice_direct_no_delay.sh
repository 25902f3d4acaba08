#!/usr/bin/env bash
# Deliberate test bug: stands in for ngspice and prints every measurement of a deck but its delay, as a
# meas that found no crossing would leave it.
if [ "${1:-}" = "-v" ]; then
  echo "** ngspice stand-in without a delay"
  exit 0
fi
echo "Error: measure  delay  trig(TRIG) : out of interval"
echo "ubage delay "
echo "ubage before 0"
echo "ubage after 0.7"
