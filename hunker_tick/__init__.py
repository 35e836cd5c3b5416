"""hunker_tick scripts: bench drivers, measurements and the loop model."""
