"""Subthreshold current model, inverter transfer curves (reference paper section 3.2)."""
