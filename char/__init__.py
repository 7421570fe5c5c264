"""cellstickrouter characterization engine: ngspice benches -> NLDM Liberty (see README.md)."""
