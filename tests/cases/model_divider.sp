* divider for the model's deck tests
R1 a b 1k
R2 b 0 1k
