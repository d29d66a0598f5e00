"""Reference model, waveform checks and netlist conversion for the Dincap control logic."""
