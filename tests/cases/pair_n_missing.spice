* pair_p alone: the bench's pair_n instance has no subcircuit
