"""KOBOLD-TANK bench measurements."""
