"""Icarus benches of the self-test sequencer."""
