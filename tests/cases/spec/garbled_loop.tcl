# Bad spec for tests: an endless loop; the loader must stop with an error.
while 1 {}
dict create chip chip_a
