# Table index (slews 20% to 80% in ns, loads in pF) and the slew limit behind max_transition
dict create \
    slews {0.01 0.03 0.08 0.2 0.5 1.0 1.5} \
    loads {0.0005 0.0015 0.004 0.01 0.025 0.06 0.12} \
    max_slew 1.5
