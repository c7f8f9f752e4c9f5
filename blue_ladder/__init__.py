"""blue-ladder PAM-4 VCSEL driver: stimulus and eye measurement."""
