"""KLayout generators of the LNA cells."""
