# Test case of tests/budget.test: a garbled measured file (an odd count of words)
dict create \
    chip_a [dict create core]
