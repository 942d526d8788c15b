"""Measurement code and model of the nelta-cache SRAM macro."""
