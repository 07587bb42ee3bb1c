"""Behavioural model, test pattern and waveform measurements of the Sapcam macro."""
