* lo frequency of every bench, read by the decks and by the fits
.param lo_frequency=1.6e9
.param lo_period={1 / lo_frequency} lo_edge=50p
