chip_a 0.15 chip_b 0.15
