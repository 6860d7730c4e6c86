[fixture]
held = {}
off = []

[bias.bias]
current = 1e-9
sense = "source"
