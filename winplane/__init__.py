"""Layout primitives for readout cells under a pixel, in sky130."""
