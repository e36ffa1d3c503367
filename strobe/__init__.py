"""Bench support for vista-strobe: ngspice runs and waveform measurements."""
