#!/bin/sh
# seqbench: compiles the sequencer (rtl/ilogate_seq.sv), the channel's real-number model
# (model/ilogate_channel.sv) and the self-checking bench (benches/seqbench.sv) with Icarus and runs
# it; the bench prints failures and unknown_outputs. A compile or run error exits non-zero.
set -eu
out="${SIGNOFF_DIR:-build/seqbench}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/seqbench.vvp" rtl/ilogate_seq.sv model/ilogate_channel.sv benches/seqbench.sv
vvp -n "$out/seqbench.vvp"
