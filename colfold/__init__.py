"""Colfold: folding delta amplifier tools."""
