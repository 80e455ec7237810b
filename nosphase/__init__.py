"""Decoding and trim for the nosphase temperature sensor."""
