"""Measurement code for the ruddertune low-noise amplifier."""
