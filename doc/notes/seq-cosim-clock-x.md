# Sequencer: double clocking in co-simulation

## Symptom

In ngspice co-simulation the sequencer ran its slots at twice the expected rate, but only when
the analog time step was fine (below about 0.1 ns). With a 2 ns step every check passed.

## Cause

The `adc_bridge` reports an unknown state while an input lies between `in_low` (0.4 V) and
`in_high` (0.8 V). A 2 ns clock edge spends about 0.7 ns in that band, and `d_cosim` hands the
unknown state to Icarus as x. In Verilog both 0 to x and x to 1 are rising edges, so every
flip-flop was clocked twice per edge whenever a time point fell inside the band.

## Fix

`rtl/sequencer.sv` holds each pin through x before the flip-flops see it. The hold is inside
`ifndef SYNTHESIS`, so Yosys and the OpenROAD flow see the pins wired straight through. The hold
uses `always_comb` rather than `always @(pin)`, because Icarus sets the pins of the co-simulated
module to 0 before the first time step without an event, and an event-triggered hold would then
stay x. The self-checking bench drives its clock through x for 0.4 ns before every edge, so it
fails if the hold is removed.
