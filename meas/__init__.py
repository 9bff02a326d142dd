"""Measurement code of tittle-ram: butterfly SNM (snm) and write margin (write_margin)."""
