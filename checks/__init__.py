"""Sign-off checks that run the kit's own decks (DRC, LVS) and read their results."""
