#!/usr/bin/env bash
set -euo pipefail

python3 -m model.words --count 1024 --out "$SIGNOFF_DIR/model_words.txt"

iverilog -g2012 -Wall -Wno-timescale -o "$SIGNOFF_DIR/encoder_tb.vvp" tb/encoder_tb.sv rtl/encoder.sv

cd "$SIGNOFF_DIR"
vvp -n encoder_tb.vvp +words=model_words.txt
