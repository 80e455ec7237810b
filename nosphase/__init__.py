"""Netlist reading, bench measurements, the real-number model with its block parameters, decoding and trim for the nosphase temperature sensor."""
