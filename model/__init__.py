"""Sampled z-domain model of the hunker_tick loop."""
