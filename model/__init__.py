"""Sampled z-domain model of the vista-strobe loop."""
