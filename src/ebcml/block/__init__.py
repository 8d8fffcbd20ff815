"""Place and route of a block of our cells (structural Verilog netlist +
top name) and its sign-off: OpenROAD (pnr), merge into one GDS (merge),
kit DRC and LVS (signoff), OpenSTA (timing), a picture (picture). `flow.run`
runs them in order; every output goes to build/block/<top>/."""
