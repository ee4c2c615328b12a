"""Verilog-A model of the channel: its fit, its bench and its residual record."""
