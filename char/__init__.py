"""cellstickrouter characterization engine: ngspice benches -> NLDM Liberty (docs/characterization.md)."""
