"""wicapring: benches and measurements for the capacitance-to-frequency channel."""
