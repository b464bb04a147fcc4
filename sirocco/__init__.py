"""Measurements of the sirocco-ladder flash quantizer benches."""
