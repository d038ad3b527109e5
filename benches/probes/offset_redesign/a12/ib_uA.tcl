chip_a 0.33 chip_b 0.25
