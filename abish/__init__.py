"""ABISH product code: the measurements that the benches' post scripts call.

Modules, one job each:
  waveform  read ngspice wrdata tables and ASCII raw files, rejecting truncated or garbled ones
  fft       SFDR and SNDR of a coherent record
  settle    held-value settling error against a longer hold
  offset    differential offset of held samples
  stress    largest Vgs, Vgd, Vds of every MOS over a saved transient
"""


class WaveformError(ValueError):
    """A waveform or listing file that is missing, truncated or garbled."""
