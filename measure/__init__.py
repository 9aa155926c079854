"""Figures of the scumble benches, computed from the data that each deck writes."""
