chip_a 0.2 chip_b 0.2
