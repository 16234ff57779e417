"""Edge-by-edge loop model of quollsynth."""
