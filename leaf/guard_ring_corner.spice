* guard_ring_corner: the p+ substrate-tap corner piece of the PNP guard ring (no devices)
.subckt guard_ring_corner VSS
.ends guard_ring_corner
