[fixture]
held = {inp = 0.5, inn = 0.5, out = 0.5}   # fractions of vdd
off = []                                   # devices meant to be off, left out of the measure

[bias.ib1]
current = 5e-9
sense = "sink"

[bias.ib2]
current = 5e-9
sense = "sink"
