"""Measurement, trim and bench post-processing for the CZT readout channel."""
