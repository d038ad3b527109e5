# Test case of tests/budget.test: a garbled counts file (an unclosed brace)
dict create \
    la_k         {2 \
    la_offset_mV  0.8257
