#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

folder="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$folder"
iverilog -g2012 -Wall -Wno-timescale -o "$folder/sinc3_reset.vvp" -s sinc3_reset tb/sinc3_reset.sv rtl/sinc3.sv
vvp -n "$folder/sinc3_reset.vvp"
