"""Layout generation with gdstk."""
