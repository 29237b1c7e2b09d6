dict create grids {row1 {slews 0.2 loads 0.02828} row2 {slews 0.2828 loads {0.02 0.02828}}} slews {0.1 0.2 0.2828 0.4 0.8} loads {0.01 0.02 0.02828 0.04 0.08} added {slews 0.2828 loads 0.02828}
