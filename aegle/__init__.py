"""AEGLE measurement package: the ngspice raw reader and the waveform measures."""
