"""sitcrl testbench stimulus and measurements."""
