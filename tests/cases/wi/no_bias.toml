[fixture]
held = {inp = 0.5, inn = 0.5, out = 0.5}
off = []
