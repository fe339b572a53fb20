input_pair {device pfet_g5v0d10v5 w 80.0 l 1.0 fingers 16 id_ua 40}
