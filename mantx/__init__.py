"""mantx: measurements and sizing for the mantx CMUT transmit driver (product code)."""
