"""Measurement and model code of the kerf-tdc time-to-digital converter."""
