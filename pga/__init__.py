"""caysel-gain: measurement code, post steps and plots of the pga benches."""
