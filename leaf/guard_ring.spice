* guard_ring: one straight p+ substrate-tap segment of the PNP guard ring (no devices)
.subckt guard_ring VSS
.ends guard_ring
