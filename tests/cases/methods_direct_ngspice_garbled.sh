#!/usr/bin/env bash
# Deliberate test bug: stands in for ngspice and prints a delay with two decimal points for every deck, so that
# the direct check of the method comparison meets a result it cannot read.
if [ "${1:-}" = "-v" ]; then
  echo "** ngspice stand-in with a garbled delay"
  exit 0
fi
echo "ubage delay 2.24.09E-11"
echo "ubage before 0.7"
echo "ubage after 0"
