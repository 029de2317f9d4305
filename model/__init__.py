"""Edge-by-edge loop model of voltquietclock and its linear figures."""
