"""caysel-gain: measurement code (measure) for the benches of the dB-linear PGA."""
