# Limits of the margins page tests: two corners, the margin rows and a row of another kind
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100

[[spec]]
name = "keeper_hold"
figure = "keeper_hold.dyn_min_pct"
min = 95
unit = "% of VDD"
corners = ["ss_100C_1v60"]

[[spec]]
name = "evaluate"
figure = "evaluate.fall_ps"
max = 500
unit = "ps"
corners = ["ss_100C_1v60"]
at = {temp = [-40, 100]}

[[spec]]
name = "charge_share"
figure = "charge_share.droop_pct"
max = 10
unit = "% of VDD"

[[spec]]
name = "min_supply"
figure = "min_supply.errors"
max = 0
unit = "wrong outputs"
at = {vdd = 1.40, temp = -40}

[[spec]]
name = "min_supply_stretch"
figure = "min_supply.errors"
max = 0
unit = "wrong outputs"
at = {vdd = 1.28, temp = -40}
stretch = true

[[spec]]
name = "area"
figure = "dom_ao21_1_fast.area_um2"
max = 10
unit = "um2"
