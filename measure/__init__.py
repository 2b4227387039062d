"""Measurements on what ngspice writes in a bench's run folder."""
