# Too few isolated symbols for the settled levels

Settled levels were first taken from symbols whose neighbours on both sides carry the same level, but some 100-symbol windows of the PRBS7 pattern hold no such symbol at level 0 or 3. The level is now the median of the current within a quarter UI of the boundary between two consecutive equal symbols, which every window of 100 symbols holds at least three times for each level.
