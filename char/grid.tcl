# Table index: input slews (20% to 80%, ns) and output loads (pF), and the slew limit (ns)
# that sets every input's max_transition and every output's max_capacitance
dict create \
    slews {0.01 0.03 0.08 0.2 0.5 1.0 1.5} \
    loads {0.0005 0.0015 0.004 0.01 0.025 0.06 0.12} \
    max_slew 1.5
