"""Shared code of the zamstrobeslice benches and model."""
