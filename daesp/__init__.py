"""DAESP waveform and S-parameter measurements."""
