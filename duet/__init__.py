"""Duet dual-band LNA: production tools."""
